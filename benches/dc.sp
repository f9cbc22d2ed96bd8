Truka operating point
.include $ROOT/circuit/coil_q10.spice
.include $ROOT/circuit/cb_stage.spice
.include $ROOT/circuit/cascode_stage.spice
.include $ROOT/circuit/truka_lna.spice
.options method=gear reltol=1e-4

* ramp the supply through its feed
Vsupply supply 0 pwl(0 0 1u {vdd})
Lfeed supply vcc 200p

* terminate both ports
Rsource source 0 50
Cblock source rfin 100p
Rload rfout 0 50

Xdut rfin rfout vcc 0 truka_lna

.control
set wr_vecnames
set wr_singlescale
save v(vcc) i(vsupply) v(rfin) v(xdut.col) v(xdut.ip1) v(xdut.ip2)
save v(xdut.xgain.xcore.mid) v(xdut.xgain.e2) v(xdut.xgain.col3)
save v(xdut.xptat.nb) v(xdut.xptat.pg) v(xdut.xptat.eb) v(xdut.xmirror.e1) v(xdut.xmirror.e2)
save @r.xdut.xinput.xlp1.rseries[i]
save @q.xdut.xgain.xcore.xq2a.qnpn13g2[ic] @q.xdut.xgain.xcore.xq2b.qnpn13g2[ic] @q.xdut.xgain.xcore.xq2c.qnpn13g2[ic] @q.xdut.xgain.xcore.xq2d.qnpn13g2[ic] @q.xdut.xgain.xcore.xq2e.qnpn13g2[ic] @q.xdut.xgain.xcore.xq2f.qnpn13g2[ic] @q.xdut.xgain.xcore.xq2g.qnpn13g2[ic] @q.xdut.xgain.xcore.xq2h.qnpn13g2[ic]

* settle after the ramp
tran 1n 3u 0 5n
let vcc = v(vcc)
let isupply = -i(vsupply)
* Q1's whole collector current runs in Lp1, because Cc blocks the path to Q2.
let ic1 = -@r.xdut.xinput.xlp1.rseries[i]
let ic2 = @q.xdut.xgain.xcore.xq2a.qnpn13g2[ic] + @q.xdut.xgain.xcore.xq2b.qnpn13g2[ic] + @q.xdut.xgain.xcore.xq2c.qnpn13g2[ic] + @q.xdut.xgain.xcore.xq2d.qnpn13g2[ic] + @q.xdut.xgain.xcore.xq2e.qnpn13g2[ic] + @q.xdut.xgain.xcore.xq2f.qnpn13g2[ic] + @q.xdut.xgain.xcore.xq2g.qnpn13g2[ic] + @q.xdut.xgain.xcore.xq2h.qnpn13g2[ic]

* take every HBT's Vce, references and core included
let vce_q1 = v(xdut.col) - v(rfin)
let vce_q2 = v(xdut.xgain.xcore.mid) - v(xdut.xgain.e2)
let vce_q3 = v(xdut.xgain.col3) - v(xdut.xgain.xcore.mid)
let vce_ptat_diode = v(xdut.xptat.nb)
let vce_ptat_wide = v(xdut.xptat.pg) - v(xdut.xptat.eb)
let vce_reference1 = v(xdut.ip1) - v(xdut.xmirror.e1)
let vce_reference2 = v(xdut.ip2) - v(xdut.xmirror.e2)

* take the reference collectors and PMOS headroom
let vref_ip1 = v(xdut.ip1)
let vref_ip2 = v(xdut.ip2)
let vsd_ip1 = v(vcc) - v(xdut.ip1)
let vsd_ip2 = v(vcc) - v(xdut.ip2)
wrdata dc.txt vcc isupply ic1 ic2 vce_q1 vce_q2 vce_q3 vce_ptat_diode vce_ptat_wide vce_reference1 vce_reference2 vref_ip1 vref_ip2 vsd_ip1 vsd_ip2
.endc
.end
