Truka noise figure
.include $ROOT/circuit/coil_q10.spice
.include $ROOT/circuit/cb_stage.spice
.include $ROOT/circuit/cascode_stage.spice
.include $ROOT/circuit/truka_lna.spice

* feed the supply through 0.2 nH
Vsupply supply 0 {vdd}
Lfeed supply vcc 200p

* silence the source and the load
* ngspice 45 takes a resistor's temp in .noise as an offset from TNOM, so the source's 290 K noise is added in the script.
Vsource source 0 dc 0 ac 1
Rsource source port1 50 noisy=0
Cblock port1 rfin 100p
Rload rfout 0 50 noisy=0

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

* sweep the band
noise v(rfout) vsource lin 21 26G 36G
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise

* split the output noise by device at 31 GHz
noise v(rfout) vsource lin 1 31G 31G 1
set filetype=ascii
write noise_devices.raw all
.endc
.end
