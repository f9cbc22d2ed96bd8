* Lumped coil, Q of 10
.subckt coil_q10 a b l=1n
* series and shunt loss, each Q = 20 at 31 GHz
Rseries a mid r={l*1.9478e11/20}
Lcore mid b {l}
Rshunt mid b r={l*1.9478e11*20}
.ends coil_q10
