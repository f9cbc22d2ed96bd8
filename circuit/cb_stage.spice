* Common-base input stage
.subckt cb_stage rfin col vb1 vcc gnd

Xcore rfin col lp1 vb1 vcc gnd gnd_b1 gnd_dec1 cb_core

* Emitter coil and load coil
XLe rfin emitter_return coil_q10 l=1.2e-09
XLp1 col lp1 coil_q10 l=2e-09

* Ground returns
Lreturn_e emitter_return gnd 20p
Lreturn_b1 gnd_b1 gnd 20p
Lreturn_dec1 gnd_dec1 gnd 20p
.ends cb_stage
