Truka operating point
.include $ROOT/circuit/coil_q10.spice
.include $ROOT/circuit/cb_stage.spice
.include $ROOT/circuit/cascode_stage.spice
.include $ROOT/circuit/truka_lna.spice
.options method=gear reltol=1e-4

* ramp the supply through its feed
Vsupply supply 0 pwl(0 0 1u {vdd})
Lfeed supply vcc 200p

* hold the amplifier on through 1 kohm from the supply
Ren supply en 1k

* terminate both ports
Rsource source 0 50
Cblock source rfin 100p
Rload rfout 0 50

Xdut rfin rfout vcc 0 en truka_lna

* guide the operating point to the live core
.include $ROOT/benches/operating_point.inc

.control
set wr_vecnames
set wr_singlescale
save v(vcc) i(vsupply) v(rfin) v(xdut.col) v(xdut.ip1) v(xdut.ip2)
save v(xdut.xinput.xcore.base) v(xdut.xgain.xcore.base2) v(xdut.xgain.xcore.base3)
save v(xdut.xgain.xcore.mid) v(xdut.xgain.e2) v(xdut.xgain.col3)
save v(xdut.xptat.nb) v(xdut.xptat.pg) v(xdut.xptat.eb)
save v(xdut.xmirror.e1) v(xdut.xmirror.e2a) v(xdut.xmirror.e2b)
save @r.xdut.xinput.xlp1.rseries[i] @r.xdut.xgain.xle2.rseries[i] @r.xdut.xgain.xlp2.rseries[i]
save @n.xdut.xptat.xmo1.nsg13_lv_pmos[ids] @n.xdut.xptat.xmo2.nsg13_lv_pmos[ids]

* settle after the ramp
tran 1n 3u 0 5n
let vcc = v(vcc)
let isupply = -i(vsupply)

* take the stage currents from the coils, outside the drawn cores
* Q1's whole collector current runs in Lp1, because Cc blocks the path to Q2.
let ic1 = -@r.xdut.xinput.xlp1.rseries[i]
let ie2 = @r.xdut.xgain.xle2.rseries[i]
let ic3 = -@r.xdut.xgain.xlp2.rseries[i]

* take the mirror inputs from the PMOS outputs
let ip1 = @n.xdut.xptat.xmo1.nsg13_lv_pmos[ids]
let ip2 = @n.xdut.xptat.xmo2.nsg13_lv_pmos[ids]

* take every HBT's Vce, references and core included
let vce_q1 = v(xdut.col) - v(rfin)
let vce_q2 = v(xdut.xgain.xcore.mid) - v(xdut.xgain.e2)
let vce_q3 = v(xdut.xgain.col3) - v(xdut.xgain.xcore.mid)
let vce_ptat_diode = v(xdut.xptat.nb)
let vce_ptat_wide = v(xdut.xptat.pg) - v(xdut.xptat.eb)
let vce_reference1 = v(xdut.ip1) - v(xdut.xmirror.e1)
let vce_reference2a = v(xdut.ip2) - v(xdut.xmirror.e2a)
let vce_reference2b = v(xdut.ip2) - v(xdut.xmirror.e2b)
let vce_mirror_dummy1 = v(xdut.ip1)
let vce_mirror_dummy2 = v(xdut.ip2)

* take the RF devices' collector-base voltages
let vcb_q1 = v(xdut.col) - v(xdut.xinput.xcore.base)
let vcb_q2 = v(xdut.xgain.xcore.mid) - v(xdut.xgain.xcore.base2)
let vcb_q3 = v(xdut.xgain.col3) - v(xdut.xgain.xcore.base3)

* take the reference collectors and PMOS headroom
let vref_ip1 = v(xdut.ip1)
let vref_ip2 = v(xdut.ip2)
let vsd_ip1 = v(vcc) - v(xdut.ip1)
let vsd_ip2 = v(vcc) - v(xdut.ip2)
wrdata dc.txt vcc isupply ic1 ie2 ic3 ip1 ip2 vce_q1 vce_q2 vce_q3 vce_ptat_diode vce_ptat_wide vce_reference1 vce_reference2a vce_reference2b vce_mirror_dummy1 vce_mirror_dummy2 vcb_q1 vcb_q2 vcb_q3 vref_ip1 vref_ip2 vsd_ip1 vsd_ip2
.endc
.end
