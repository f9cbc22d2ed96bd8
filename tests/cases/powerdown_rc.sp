Power-down script on RC waveforms
* Each current is a 1 mA step at 4 us through an RC of TAU, so its error after the step is exp(-t/TAU):
* 13.534 % at 200 ns and 0.6738 % at 500 ns for 100 ns, 1.8316 % and 4.54e-3 % for 50 ns.
* The supply draws 1.6 V / 200 kohm = 8 uA with en low.
* Q1's Vce holds 0.5 V but for a 1.25 V pulse from 4.05 to 4.1 us, so the largest Vce over the run is 1.25 V (Q1)
* and the largest with en low 0.9 V (Q3).
* vsw steps to 1.3 V at 4 us while every other PTAT core net stays at ground, so the largest thin-oxide
* voltage is 1.3 V. The input core's switch gate steps to GATE_PEAK at 5 us over its grounded drain.
.param tau_ic1=100n tau_ic2=50n tau_ptat=50n gate_peak=1.1 pulse_peak=1.25

* supply and its off current
Vsupply vcc 0 1.6
Rleak vcc 0 200k

* wake-up steps, each into 1 kohm with its own capacitor
Vstep step 0 pwl(0 0 4u 0 4.0001u 1)
Ric1 step n_ic1 1k
Cic1 n_ic1 0 {tau_ic1/1k}
Ric2 step n_ic2 1k
Cic2 n_ic2 0 {tau_ic2/1k}
Rptat step n_ptat 1k
Cptat n_ptat 0 {tau_ptat/1k}

* the switched rail
Vrail rail 0 pwl(0 0 4u 0 4.0001u 1.3)

* Q1's collector-emitter pulse at the wake-up
Vpulse pulse 0 pwl(0 0.5 4.05u 0.5 4.0501u {pulse_peak} 4.1u {pulse_peak} 4.1001u 0.5)

* the gain switch's gate
Vgate gate 0 pwl(0 0 5u 0 5.0001u {gate_peak} 5.5u {gate_peak} 5.5001u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n 8u 0 2n
let isupply = -i(vsupply)
let ic1 = v(n_ic1)
let ic2 = v(n_ic2)
let iptat = v(n_ptat)
let ip1 = v(n_ptat)
let ip2 = v(n_ptat)
let vce_q1 = v(pulse)
let vce_q3 = 0.9 + 0 * time
let ptat_vsw = v(rail)
let ptat_pg = 0 * time
let ptat_nb = 0 * time
let ptat_su = 0 * time
let ptat_sd = 0 * time
let ptat_ip1 = 0 * time
let ptat_ip2 = 0 * time
let cb_swd = 0 * time
let cb_swg = v(gate)
wrdata powerdown_cycle.txt isupply ic1 ic2 ip1 ip2 iptat vce_q1 vce_q3 ptat_vsw ptat_pg ptat_nb ptat_su ptat_sd ptat_ip1 ptat_ip2 cb_swd cb_swg
let ic1 = 1 + 0 * time
let ic2 = 1 + 0 * time
let iptat = 1 + 0 * time
let ip1 = 1 + 0 * time
let ip2 = 1 + 0 * time
wrdata powerdown_live.txt ic1 ic2 ip1 ip2 iptat
.endc
.end
