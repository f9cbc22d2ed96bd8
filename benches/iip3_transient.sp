Truka two-tone transient
.include $ROOT/circuit/coil_q10.spice
.include $ROOT/circuit/cb_stage.spice
.include $ROOT/circuit/cascode_stage.spice
.include $ROOT/circuit/truka_lna.spice
.options method=trap reltol=1e-5 abstol=1e-14 vntol=1e-8 interp

* feed the supply through 0.2 nH
Vsupply supply 0 {vdd}
Lfeed supply vcc 200p

* hold the amplifier on through 1 kohm from the supply
Ren supply en 1k

* drive gain_low through 1 kohm, low unless the run sets gain_mode to 1
.param gain_mode=0
Vgain_low gain_drive 0 dc {gain_mode * vdd}
Rgain_low gain_drive gain_low 1k

* drive two tones, 31.000 and 31.050 GHz, from 50 ohm
Vtone1 source mid 0 sin(0 1m 31.000G)
Vtone2 mid 0 0 sin(0 1m 31.050G)
Rsource source port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xdut rfin rfout vcc 0 en gain_low truka_lna

* guide the operating point to the live core
.include $ROOT/benches/operating_point.inc

.control
set wr_vecnames
set wr_singlescale
save v(rfout) v(source) v(xdut.xgain.xcore.base2)

* drive -40 dBm available a tone (6.32 mV peak open-circuit)
* At -50 dBm the products of the fast corners sink into the transient's floor of about -100 dBV.
alter vtone1 sin = [ 0 6.3246e-3 31.000e9 ]
alter vtone2 sin = [ 0 6.3246e-3 31.050e9 ]
tran 0.25p 140n 0 0.25p
let vout = v(rfout)
let vsource = v(source)
let vbase2 = v(xdut.xgain.xcore.base2)
wrdata iip3_low.txt vout vsource vbase2

* drive -30 dBm available a tone (20 mV peak), still 10 dB under compression
alter vtone1 sin = [ 0 20e-3 31.000e9 ]
alter vtone2 sin = [ 0 20e-3 31.050e9 ]
tran 0.25p 140n 0 0.25p
let vout = v(rfout)
let vsource = v(source)
let vbase2 = v(xdut.xgain.xcore.base2)
wrdata iip3_high.txt vout vsource vbase2
.endc
.end
