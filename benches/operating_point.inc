* Operating point guide for the whole-amplifier benches

* start the operating point in gmin stepping
* A plain first Newton step from the guess can drive the self-heated HBTs to NaN and stop on a singular matrix
* (noise at fast_cold and fast_hot, a start-up sample at slow_hot), while gmin stepping converges from it.
.options noopiter

* guess the PTAT core's live state, because the core also has a zero-current state
.nodeset v(xdut.xptat.nb)=0.85 v(xdut.xptat.pg)={vdd-0.7} v(xdut.xptat.eb)=0.06
