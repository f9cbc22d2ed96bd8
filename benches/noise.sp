Truka noise figure
.include $ROOT/circuit/coil_q10.spice
.include $ROOT/circuit/cb_stage.spice
.include $ROOT/circuit/cascode_stage.spice
.include $ROOT/circuit/truka_lna.spice

* feed the supply through 0.2 nH
Vsupply supply 0 {vdd}
Lfeed supply vcc 200p

* hold the amplifier on through 1 kohm from the supply
Ren supply en 1k

* hold the gain step off through 1 kohm; a bench takes the low-gain mode by raising this source to the supply
Vgain_low gain_drive 0 dc 0
Rgain_low gain_drive gain_low 1k

* silence the source and the load
* ngspice 45 takes a resistor's temp in .noise as an offset from TNOM, so the source's 290 K noise is added in the script.
Vsource source 0 dc 0 ac 1
Rsource source port1 50 noisy=0
Cblock port1 rfin 100p
Rload rfout 0 50 noisy=0

Xdut rfin rfout vcc 0 en gain_low truka_lna

* guide the operating point to the live core
.include $ROOT/benches/operating_point.inc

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

* sweep the band again in the low-gain mode
let full = @vsupply[dc]
alter vgain_low dc = $&full
noise v(rfout) vsource lin 21 26G 36G
setplot noise4
let inoise = inoise_spectrum
wrdata noise_low.txt inoise
.endc
.end
