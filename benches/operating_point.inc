* Operating point guide for the whole-amplifier benches

* start the operating point in gmin stepping
* Without it, a plain first Newton step from the guess drove the self-heated HBTs to NaN and stopped on a
* singular matrix in two slow_hot samples of sparam and startup, while gmin stepping converges from it.
.options noopiter

* guess the PTAT core's live state, because the core also has a zero-current state
.nodeset v(xdut.xptat.nb)=0.85 v(xdut.xptat.pg)={vdd-0.7} v(xdut.xptat.eb)=0.06
