* Common-base input stage
.subckt cb_stage rfin col vb1 vcc gnd enb1 gain_low

Xcore rfin col lp1 vb1 vcc gnd gnd_b1 gnd_dec1 enb1 gain_low cb_core

* Le, 1.2 nH: resonates Q1's input capacitance and feeds its DC to ground
XLe rfin emitter_return coil_q10 l=1.2e-09
* Lp1, 1.35 nH: shunt peaking that holds stage 1's gain up at the top of the band
* It was 1.6 nH until the gain step's off switch added about 10 fF at Q1's collector.
XLp1 col lp1 coil_q10 l=1.35e-09

* Ground returns, 20 pH each, for what extraction leaves out
Lreturn_e emitter_return gnd 20p
Lreturn_b1 gnd_b1 gnd 20p
Lreturn_dec1 gnd_dec1 gnd 20p
.ends cb_stage
