* Cascode output stage
.subckt cascode_stage in rfout vb2 vcc gnd

Xcore ls2 e2 col3 lp2 rfout vb2 vcc gnd gnd_b3 gnd_dec2 cascode_core

* Input, degeneration and load coils
XLs in ls2 coil_q10 l=1.6e-09
XLe2 e2 emitter_return coil_q10 l=1.8e-10
XLp2 col3 lp2 coil_q10 l=4.2e-10

* Ground returns
Lreturn_e2 emitter_return gnd 20p
Lreturn_b3 gnd_b3 gnd 20p
Lreturn_dec2 gnd_dec2 gnd 20p
.ends cascode_stage
