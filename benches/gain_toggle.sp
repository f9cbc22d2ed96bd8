Truka gain step toggle
.include $ROOT/circuit/coil_q10.spice
.include $ROOT/circuit/cb_stage.spice
.include $ROOT/circuit/cascode_stage.spice
.include $ROOT/circuit/truka_lna.spice
.options method=trap reltol=1e-4 interp

* feed the supply through 0.2 nH
Vsupply supply 0 {vdd}
Lfeed supply vcc 200p

* hold the amplifier on through 1 kohm from the supply
Ren supply en 1k

* drive gain_low through 1 kohm with 100 ps edges: high from 10 ns, low again from 135 ns
Vgain_low gain_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 135n {vdd} 135.1n 0)
Rgain_low gain_drive gain_low 1k

* drive -40 dBm available at 31 GHz (6.32 mV peak open-circuit) from 50 ohm
Vtone source 0 dc 0 sin(0 6.3246m 31G)
Rsource source port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xdut rfin rfout vcc 0 en gain_low truka_lna

* guide the operating point to the live core
.include $ROOT/benches/operating_point.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rfout) v(gain_low)

* sample 16 points a period of the tone, enough for its envelope
tran 2.01613p 260n 0 2.01613p
let vout = v(rfout)
let vgain_low = v(gain_low)
wrdata gain_toggle.txt vout vgain_low
.endc
.end
