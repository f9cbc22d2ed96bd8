* PTAT bias core
.subckt ptat_core ip1 ip2 vcc gnd

* Delta-Vbe pair, 2 and 16 units: area ratio 8 gives VT ln 8 = 54 mV at 27 C
XQA1 nb nb gnd gnd npn13G2 Nx=1
XQA2 nb nb gnd gnd npn13G2 Nx=1
XQB1 pg nb eb gnd npn13G2 Nx=1
XQB2 pg nb eb gnd npn13G2 Nx=1
XQB3 pg nb eb gnd npn13G2 Nx=1
XQB4 pg nb eb gnd npn13G2 Nx=1
XQB5 pg nb eb gnd npn13G2 Nx=1
XQB6 pg nb eb gnd npn13G2 Nx=1
XQB7 pg nb eb gnd npn13G2 Nx=1
XQB8 pg nb eb gnd npn13G2 Nx=1
XQB9 pg nb eb gnd npn13G2 Nx=1
XQB10 pg nb eb gnd npn13G2 Nx=1
XQB11 pg nb eb gnd npn13G2 Nx=1
XQB12 pg nb eb gnd npn13G2 Nx=1
XQB13 pg nb eb gnd npn13G2 Nx=1
XQB14 pg nb eb gnd npn13G2 Nx=1
XQB15 pg nb eb gnd npn13G2 Nx=1
XQB16 pg nb eb gnd npn13G2 Nx=1

* R_P, 2.2 kohm rppd: 54 mV / 25 uA; the stage drop resistors are rppd too, so they track it
XRP eb gnd gnd rppd w=1u l=8.35u b=0

* C_H, 1.5 pF from VCC: holds the PMOS gates to the rail through supply steps
XCH vcc pg cap_cmim w=31.6u l=31.6u
* C_N, 1.0 pF: dominant pole of the core loop at nb
XCN nb gnd cap_cmim w=25.8u l=25.8u

* PMOS mirror, 25 uA a unit at W/L = 9u/1.5u; long channel for output resistance
XMA nb pg vcc vcc sg13_lv_pmos w=9u l=1.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XMB pg pg vcc vcc sg13_lv_pmos w=9u l=1.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u

* Outputs: 6.93 units = 0.17 mA for the Q1 reference, 33 units = 0.825 mA for Q2's
XMO1 ip1 pg vcc vcc sg13_lv_pmos w=62.4u l=1.5u ng=14 as=13.19p ad=11.86p ps=77.23u pd=67.72u
XMO2 ip2 pg vcc vcc sg13_lv_pmos w=297u l=1.5u ng=66 as=57.78p ad=56.43p ps=331.68u pd=322.08u

* Start-up: R_SU, 0.2 Mohm, lifts su with the supply, and M_S1 pulls the PMOS
* gates down, so the core is at half current by VCC = 0.9 V
XRSU vcc su gnd rppd w=0.5u l=390u b=0
XMS1 pg su gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Release: M_SD copies a third of the unit current, M_SR and M_SN double it onto su;
* 0.67 of the unit current outruns R_SU's 7 uA once the core is at about half current
XMSD sd pg vcc vcc sg13_lv_pmos w=3u l=1.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSR sd sd gnd gnd sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSN su sd gnd gnd sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads, 2 fF a bias net
XCW1 nb gnd cparasitic c=2f
XCW2 pg gnd cparasitic c=2f
XCW3 eb gnd cparasitic c=2f
XCW4 su gnd cparasitic c=2f
XCW5 sd gnd cparasitic c=2f

.ends ptat_core
