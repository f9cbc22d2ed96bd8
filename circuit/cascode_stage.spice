* Cascode output stage
.subckt cascode_stage in rfout vb2 vcc gnd en enb

Xcore ls2 e2 col3 lp2 rfout vb2 vcc gnd gnd_b3 gnd_dec2 en enb cascode_core

* Ls, 1.15 nH: series coil between the stages, centred on the extracted cores so that slow_hot keeps its gain at both band edges
XLs in ls2 coil_q10 l=1.15e-09
* L_E2, 0.06 nH: gm2 x w x L_E2 = 1.5 at 31 GHz, so the coil still sets the stage
* It was 0.09 nH until R_stop took 0.5 dB of gain at slow_hot.
XLe2 e2 emitter_return coil_q10 l=6e-11
* Lp2, 0.35 nH: shunt peaking of the output, with Cout as the output match
XLp2 col3 lp2 coil_q10 l=3.5e-10

* Ground returns, 20 pH each, for what extraction leaves out
Lreturn_e2 emitter_return gnd 20p
Lreturn_b3 gnd_b3 gnd 20p
Lreturn_dec2 gnd_dec2 gnd 20p
.ends cascode_stage
