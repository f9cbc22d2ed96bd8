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

* hold the gain step off through 1 kohm; a bench takes the low-gain mode by raising this source to the supply
Vgain_low gain_drive 0 dc 0
Rgain_low gain_drive gain_low 1k

* terminate both ports
Rsource source 0 50
Cblock source rfin 100p
Rload rfout 0 50

Xdut rfin rfout vcc 0 en gain_low truka_lna

* replicas of the mirror's emitter resistors RE1 and RE2a, to read the mirror inputs from their drops
* The PMOS outputs sit in the drawn PTAT core, whose extraction renumbers them.
Vreplica1 replica1 0 dc 10m
Xreplica1 replica1 0 0 rppd w=20u l=2.43u b=0
Vreplica2 replica2 0 dc 5m
Xreplica2 replica2 0 0 rppd w=40u l=0.5u b=0

* guide the operating point to the live core
.include $ROOT/benches/operating_point.inc

.control
set wr_vecnames
set wr_singlescale
save v(vcc) i(vsupply) v(rfin) v(xdut.col) v(xdut.ip1) v(xdut.ip2)
save v(xdut.xinput.xcore.base) v(xdut.xgain.xcore.base2) v(xdut.xgain.xcore.base3)
save v(xdut.xgain.xcore.mid) v(xdut.xgain.e2) v(xdut.xgain.col3)
save v(xdut.xptat.nb) v(xdut.xptat.pg) v(xdut.xptat.eb) v(xdut.xptat.vsw)
save v(xdut.xmirror.e1) v(xdut.xmirror.e2a) v(xdut.xmirror.e2b)
save @r.xdut.xinput.xlp1.rseries[i] @r.xdut.xinput.xle.rseries[i] @r.xdut.xgain.xle2.rseries[i] @r.xdut.xgain.xlp2.rseries[i]
save i(vreplica1) i(vreplica2) v(xdut.xptat.su)

* settle after the ramp
tran 1n 3u 0 5n
let vcc = v(vcc)
let isupply = -i(vsupply)

* take the stage currents from the coils, outside the drawn cores
* Q1's whole collector current runs in Lp1, because Cc blocks the path to Q2.
let ic1 = -@r.xdut.xinput.xlp1.rseries[i]
let ie2 = @r.xdut.xgain.xle2.rseries[i]
let ic3 = -@r.xdut.xgain.xlp2.rseries[i]

* take each mirror input as its references' emitter current plus its stage's base current
let re1 = -10m / i(vreplica1)
let re2 = -5m / i(vreplica2)
let ie1 = @r.xdut.xinput.xle.rseries[i]
let ip1 = v(xdut.xmirror.e1) / re1 + ie1 - ic1
let ip2 = (v(xdut.xmirror.e2a) + v(xdut.xmirror.e2b)) / re2 + ie2 - sqrt(abs(ie2 * ic3))

* take every HBT's Vce, references and core included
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

* take the RF devices' collector-base voltages
let vcb_q1 = v(xdut.col) - v(xdut.xinput.xcore.base)
let vcb_q2 = v(xdut.xgain.xcore.mid) - v(xdut.xgain.xcore.base2)
let vcb_q3 = v(xdut.xgain.col3) - v(xdut.xgain.xcore.base3)

* take the reference collectors and PMOS headroom
let vref_ip1 = v(xdut.ip1)
let vref_ip2 = v(xdut.ip2)
let vsd_ip1 = v(xdut.xptat.vsw) - v(xdut.ip1)
let vsd_ip2 = v(xdut.xptat.vsw) - v(xdut.ip2)
wrdata dc.txt vcc isupply ic1 ie2 ic3 ip1 ip2 vce_q1 vce_q2 vce_q3 vce_ptat_diode vce_ptat_wide vce_startup_clamp vce_reference1 vce_reference2a vce_reference2b vce_mirror_dummy1 vce_mirror_dummy2 vcb_q1 vcb_q2 vcb_q3 vref_ip1 vref_ip2 vsd_ip1 vsd_ip2
.endc
.end
