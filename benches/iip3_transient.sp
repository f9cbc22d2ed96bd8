Truka two-tone transient
.include $ROOT/circuit/coil_q10.spice
.include $ROOT/circuit/cb_stage.spice
.include $ROOT/circuit/cascode_stage.spice
.include $ROOT/circuit/truka_lna.spice
.options method=trap reltol=1e-5 abstol=1e-14 vntol=1e-8 interp

* feed the supply through 0.2 nH
Vsupply supply 0 {vdd}
Lfeed supply vcc 200p

* drive two tones, 31.000 and 31.050 GHz, from 50 ohm
Vtone1 source mid 0 sin(0 1m 31.000G)
Vtone2 mid 0 0 sin(0 1m 31.050G)
Rsource source port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xdut rfin rfout vcc 0 truka_lna

* guide the operating point to the live core
* Start the operating point in gmin stepping from a guess at every bias node, with 1 Tohm shunts on every node,
* because a plain first Newton step drives the self-heated HBTs to NaN, and then the mirror's shorted dummies
* to a singular matrix, in some mismatch samples at 125 C.
.options rshunt=1e12 noopiter
.nodeset v(xdut.xptat.nb)=0.85 v(xdut.xptat.pg)=0.8 v(xdut.xptat.eb)=0.06
+ v(xdut.ip1)=0.78 v(xdut.ip2)=0.84 v(xdut.vb1)=0.78 v(xdut.vb2)=0.84
+ v(xdut.xmirror.b1)=0.75 v(xdut.xmirror.b2)=0.8 v(xdut.xinput.xcore.base)=0.75 v(xdut.xinput.xcore.drop)=0.92
+ v(xdut.col)=0.9 v(xdut.xgain.xcore.base2)=0.8 v(xdut.xgain.xcore.mid)=0.62 v(xdut.xgain.xcore.base3)=1.42
+ v(xdut.xgain.col3)=1.4

.control
set wr_vecnames
set wr_singlescale
save v(rfout) v(source) v(xdut.xgain.xcore.base2)

* drive -40 dBm available a tone (6.32 mV peak open-circuit)
* At -50 dBm the products of the fast corners sink into the transient's floor of about -100 dBV.
alter vtone1 sin = [ 0 6.3246e-3 31.000e9 ]
alter vtone2 sin = [ 0 6.3246e-3 31.050e9 ]
tran 0.25p 60n 0 0.25p
let vout = v(rfout)
let vsource = v(source)
let vbase2 = v(xdut.xgain.xcore.base2)
wrdata iip3_low.txt vout vsource vbase2

* drive -30 dBm available a tone (20 mV peak), still 10 dB under compression
alter vtone1 sin = [ 0 20e-3 31.000e9 ]
alter vtone2 sin = [ 0 20e-3 31.050e9 ]
tran 0.25p 60n 0 0.25p
let vout = v(rfout)
let vsource = v(source)
let vbase2 = v(xdut.xgain.xcore.base2)
wrdata iip3_high.txt vout vsource vbase2
.endc
.end
