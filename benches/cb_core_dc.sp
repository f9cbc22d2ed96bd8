Common-base core operating point
.options method=gear reltol=1e-4

* supply and base bias
Vvcc vcc 0 {vdd}
Vvb1 vb1 0 0.85

* peaking coil's DC resistance from col to lp1
Rlp1 col lp1 17.5

* Q1's emitter current at 125 C, drawn out of rfin
Ie rfin 0 0.69m

* enb1 low keeps the header on, so the amplifier runs; gain_low is raised after the first operating point
Vgain_low gain_low 0 0
Xdut rfin col lp1 vb1 vcc 0 0 0 0 gain_low cb_core

.control
set num_threads=1
op
let vce_q1_v = v(col) - v(rfin)
print vce_q1_v

* take the low-gain mode, where the switch's gate sits at the gate level
let full = @vvcc[dc]
alter vgain_low dc = $&full
op
let switch_gate_v = v(xdut.swg)
print switch_gate_v
.endc
.end
