Cascode core operating point

* 0.777 V on vb2 gives 4.5 mA in Q2 at tt, 1.6 V and 125 C.
.param vb2_bias = 0.777

* supply and base bias
Vvcc vcc 0 {vdd}
Vvb2 vb2 0 {vb2_bias}

* DC resistance of the coils outside the core
Rlp2 col3 lp2 3.41
Rle2 e2 0 0.877

* input and output terminations
Rls2 ls2 0 1meg
Rload rfout 0 50

* run the core with en high and enb low
Xdut ls2 e2 col3 lp2 rfout vb2 vcc 0 0 0 vcc 0 cascode_core

.control
set num_threads=1
op

* take the larger Vce of the two devices
let vce3 = v(col3) - v(xdut.mid)
let vce2 = v(xdut.mid) - v(e2)
let vce_max_v = (vce3 + vce2 + abs(vce3 - vce2)) / 2
let q2_current_ma = 1000 * v(e2) / 0.877
print vce_max_v vce3 vce2 q2_current_ma
.endc
.end
