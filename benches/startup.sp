Truka start-up
.include $ROOT/circuit/coil_q10.spice
.include $ROOT/circuit/cb_stage.spice
.include $ROOT/circuit/cascode_stage.spice
.include $ROOT/circuit/truka_lna.spice
.options method=gear reltol=1e-4

* ramp the supply through its feed
Vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
Lfeed supply vcc 200p

* hold the amplifier on through 1 kohm from the supply
Ren supply en 1k

* hold the gain step off through 1 kohm; a bench takes the low-gain mode by raising this source to the supply
Vgain_low gain_drive 0 dc 0
Rgain_low gain_drive gain_low 1k

* terminate both ports
Rsource source 0 50
Cblock source rfin 100p
Rload rfout 0 50

Xdut rfin rfout vcc 0 en gain_low truka_lna

* guide the operating point to the live core
* A nodeset only guides the operating point, so the ramp from 0 V still starts discharged, where a .ic would precharge it.
.include $ROOT/benches/operating_point.inc

.control
set wr_vecnames
set wr_singlescale
save v(xdut.xmirror.e1) v(xdut.xmirror.e2a) v(xdut.xptat.eb) v(xdut.xptat.nb) v(xdut.xptat.pg) v(xdut.xptat.su)
save v(xdut.xmirror.b1) v(xdut.xmirror.b2) @r.xdut.xinput.xle.rseries[i] @r.xdut.xgain.xle2.rseries[i]

* ramp the supply from 0 V
tran 1n 1.6u 0 2n
* Emitter resistor voltages stand for ip1, ip2 and the PTAT current, and emitter coil currents for Ic1 and Ic2, because the error is a ratio.
let ip1 = v(xdut.xmirror.e1)
let ip2 = v(xdut.xmirror.e2a)
let iptat = v(xdut.xptat.eb)
let ic1 = @r.xdut.xinput.xle.rseries[i]
let ic2 = @r.xdut.xgain.xle2.rseries[i]
let vcore_nb = v(xdut.xptat.nb)
let vcore_pg = v(xdut.xptat.pg)
let vcore_su = v(xdut.xptat.su)
let vcore_b1 = v(xdut.xmirror.b1)
let vcore_b2 = v(xdut.xmirror.b2)
wrdata startup_ramp.txt ip1 ip2 iptat ic1 ic2 vcore_nb vcore_pg vcore_su vcore_b1 vcore_b2

* start live at full supply
let full = @vsupply[dc]
alter @vsupply[pwl] = [ 0 $&full 2e-6 $&full ]
tran 1n 1.6u 0 2n
let ip1 = v(xdut.xmirror.e1)
let ip2 = v(xdut.xmirror.e2a)
let iptat = v(xdut.xptat.eb)
let ic1 = @r.xdut.xinput.xle.rseries[i]
let ic2 = @r.xdut.xgain.xle2.rseries[i]
wrdata startup_live.txt ip1 ip2 iptat ic1 ic2
.endc
.end
