* PTAT bias core
.subckt ptat_core ip1 ip2 vcc gnd

* Delta-Vbe pair, 2 and 16 units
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

* PTAT resistor, VT ln 8 / 25 uA
XRP eb gnd gnd rppd w=1u l=8.35u b=0

* Hold the pair off while the supply ramps, so only the start-up can wake it
XCH vcc pg cap_cmim w=31.6u l=31.6u
XCN nb gnd cap_cmim w=25.8u l=25.8u

* PMOS mirror, 25 uA unit W/L = 9u/1.5u
XMA nb pg vcc vcc sg13_lv_pmos w=9u l=1.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XMB pg pg vcc vcc sg13_lv_pmos w=9u l=1.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u

* Outputs, 6.93 and 15 units
XMO1 ip1 pg vcc vcc sg13_lv_pmos w=62.4u l=1.5u ng=14 as=13.19p ad=11.86p ps=77.23u pd=67.72u
XMO2 ip2 pg vcc vcc sg13_lv_pmos w=135u l=1.5u ng=30 as=27.0p ad=25.65p ps=156.0u pd=146.4u

* Start-up
XRSU vcc su gnd rppd w=0.5u l=390u b=0
XMS1 pg su sx gnd sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 sx su gnd gnd sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Start-up release, core current sensed at one third
XMSD sd pg vcc vcc sg13_lv_pmos w=3u l=1.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSR sd sd gnd gnd sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSN su sd gnd gnd sg13_lv_nmos w=8u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Wire loads
XCW1 nb gnd cparasitic c=2f
XCW2 pg gnd cparasitic c=2f
XCW3 eb gnd cparasitic c=2f
XCW4 su gnd cparasitic c=2f
XCW5 sd gnd cparasitic c=2f

.ends ptat_core
