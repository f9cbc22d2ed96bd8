Truka power-down and wake-up
.include $ROOT/circuit/coil_q10.spice
.include $ROOT/circuit/cb_stage.spice
.include $ROOT/circuit/cascode_stage.spice
.include $ROOT/circuit/truka_lna.spice
.options method=gear reltol=1e-4

* ramp the supply through its feed
Vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
Lfeed supply vcc 200p

* drive en through 1 kohm with 100 ps edges: low through the ramp, high from 4 us, low again from 6 us
Venable enable 0 dc {vdd} pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
Ren enable en 1k

* drive gain_low the same way: high from 4.8 to 5.4 us with en high, and from 6.5 to 7.5 us with en low
Vgain_low gain_drive 0 dc 0 pwl(0 0 4.8u 0 4.8001u {vdd} 5.4u {vdd} 5.4001u 0 6.5u 0 6.5001u {vdd} 7.5u {vdd} 7.5001u 0)
Rgain_low gain_drive gain_low 1k

* terminate both ports
Rsource source 0 50
Cblock source rfin 100p
Rload rfout 0 50

Xdut rfin rfout vcc 0 en gain_low truka_lna

* guide the operating point to the live core, for the live run
.include $ROOT/benches/operating_point.inc

.control
set wr_vecnames
set wr_singlescale
save v(vcc) i(vsupply) v(en) v(rfin) v(xdut.col) v(xdut.ip1) v(xdut.ip2)
save v(xdut.xgain.xcore.mid) v(xdut.xgain.e2) v(xdut.xgain.col3)
save v(xdut.xmirror.e1) v(xdut.xmirror.e2a) v(xdut.xmirror.e2b)
save v(xdut.xptat.vsw) v(xdut.xptat.pg) v(xdut.xptat.nb) v(xdut.xptat.eb) v(xdut.xptat.su) v(xdut.xptat.sd)
save @r.xdut.xinput.xle.rseries[i] @r.xdut.xgain.xle2.rseries[i]
save v(xdut.xinput.xcore.swd) v(xdut.xinput.xcore.swg)

* power up with en low, wake at 4 us, step the gain, power down at 6 us
tran 1n 8u 0 2n
let isupply = -i(vsupply)
let ic1 = @r.xdut.xinput.xle.rseries[i]
let ic2 = @r.xdut.xgain.xle2.rseries[i]
* emitter resistor voltages stand for ip1, ip2 and the PTAT current, because the error is a ratio
let ip1 = v(xdut.xmirror.e1)
let ip2 = v(xdut.xmirror.e2a)
let iptat = v(xdut.xptat.eb)

* every HBT's Vce, the core's, the references' and the start-up clamp's included
let vce_q1 = v(xdut.col) - v(rfin)
let vce_q2 = v(xdut.xgain.xcore.mid) - v(xdut.xgain.e2)
let vce_q3 = v(xdut.xgain.col3) - v(xdut.xgain.xcore.mid)
let vce_ptat_diode = v(xdut.xptat.nb)
let vce_ptat_wide = v(xdut.xptat.pg) - v(xdut.xptat.eb)
let vce_startup_clamp = v(xdut.xptat.su)
let vce_reference1 = v(xdut.ip1) - v(xdut.xmirror.e1)
let vce_reference2a = v(xdut.ip2) - v(xdut.xmirror.e2a)
let vce_reference2b = v(xdut.ip2) - v(xdut.xmirror.e2b)
let vce_mirror_dummy1 = v(xdut.ip1)
let vce_mirror_dummy2 = v(xdut.ip2)

* the PTAT core's nets, for the voltages across its thin-oxide devices
let ptat_vsw = v(xdut.xptat.vsw)
let ptat_pg = v(xdut.xptat.pg)
let ptat_nb = v(xdut.xptat.nb)
let ptat_su = v(xdut.xptat.su)
let ptat_sd = v(xdut.xptat.sd)
let ptat_ip1 = v(xdut.ip1)
let ptat_ip2 = v(xdut.ip2)

* the gain switch's nets in the input core
let cb_swd = v(xdut.xinput.xcore.swd)
let cb_swg = v(xdut.xinput.xcore.swg)
wrdata powerdown_cycle.txt isupply ic1 ic2 ip1 ip2 iptat vce_q1 vce_q2 vce_q3 vce_ptat_diode vce_ptat_wide vce_startup_clamp vce_reference1 vce_reference2a vce_reference2b vce_mirror_dummy1 vce_mirror_dummy2 ptat_vsw ptat_pg ptat_nb ptat_su ptat_sd ptat_ip1 ptat_ip2 cb_swd cb_swg

* start live at full supply with en high, for the final values
let full = @vsupply[dc]
alter @vsupply[pwl] = [ 0 $&full 9e-6 $&full ]
alter @venable[pwl] = [ 0 $&full 9e-6 $&full ]
alter @vgain_low[pwl] = [ 0 0 9e-6 0 ]
tran 1n 4.6u 0 2n
let ic1 = @r.xdut.xinput.xle.rseries[i]
let ic2 = @r.xdut.xgain.xle2.rseries[i]
let ip1 = v(xdut.xmirror.e1)
let ip2 = v(xdut.xmirror.e2a)
let iptat = v(xdut.xptat.eb)
wrdata powerdown_live.txt ic1 ic2 ip1 ip2 iptat
.endc
.end
