* Operating point guide for the whole-amplifier benches

* start in gmin stepping from a guess at every bias node
* A plain first Newton step drives the self-heated HBTs to NaN, and then the mirror's shorted dummies to a
* singular matrix, in some mismatch samples at 125 C. The 1 Tohm shunts and a gmin of 10 pS hold every node
* through gmin stepping. The pair was chosen from a grid of shunts and gmin by running every deck of a sign-off
* run, the 40 mismatch samples, the faults and the model's unit decks included, because each other pair left one
* or two of them with the message once the cascode had R_stop.
.options rshunt=1e12 noopiter gmin=1e-11
.nodeset v(xdut.xptat.nb)=0.85 v(xdut.xptat.pg)=0.8 v(xdut.xptat.eb)=0.06
+ v(xdut.ip1)=0.78 v(xdut.ip2)=0.84 v(xdut.vb1)=0.78 v(xdut.vb2)=0.84
+ v(xdut.xmirror.b1)=0.75 v(xdut.xmirror.b2)=0.8 v(xdut.xinput.xcore.base)=0.75 v(xdut.xinput.xcore.drop)=0.92
+ v(xdut.col)=0.9 v(xdut.xgain.xcore.base2)=0.8 v(xdut.xgain.xcore.mid)=0.62 v(xdut.xgain.xcore.base3)=1.42
+ v(xdut.xgain.col3)=1.4 v(xdut.xmirror.e2a)=0.002 v(xdut.xmirror.e2b)=0.002
