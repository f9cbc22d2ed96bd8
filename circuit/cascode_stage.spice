* Cascode output stage
.subckt cascode_stage in rfout vb2 vcc gnd en enb

Xcore ls2 e2 col3 lp2 rfout vb2 vcc gnd gnd_b3 gnd_dec2 en enb cascode_core

* Ls, 0.85 nH: series coil between the stages, centred on the extracted cores so that slow_hot keeps its gain at both band edges
* With Lp1 it also sets the collector's impedance, and so the gain step: 0.85 nH holds the step at 8.4 dB or more.
* It was 1.15 nH until the gain step's off switch and its drain added about 10 fF at Q1's collector.
XLs in ls2 coil_q10 l=0.85e-09
* L_E2, 0.055 nH: gm2 x w x L_E2 = 1.3 at 31 GHz, so the coil still sets the stage
* It was 0.09 nH until R_stop took 0.5 dB of gain at slow_hot, and 0.06 nH until the gain step's off switch took
* 1 dB there: 0.055 nH wins 0.15 dB back there for about 0.3 dB of IIP3 at slow_cold.
XLe2 e2 emitter_return coil_q10 l=5.5e-11
* Lp2, 0.31 nH: shunt peaking of the output, with Cout as the output match
* It was 0.35 nH until the gain step's load at Q1's collector took 1.3 dB at 36 GHz at slow_hot.
XLp2 col3 lp2 coil_q10 l=3.1e-10

* Ground returns, 20 pH each, for what extraction leaves out
Lreturn_e2 emitter_return gnd 20p
Lreturn_b3 gnd_b3 gnd 20p
Lreturn_dec2 gnd_dec2 gnd 20p
.ends cascode_stage
