* Base-bias mirror
.subckt bias_mirror ip1 ip2 vb1 vb2 vcc gnd

* DC resistance of each emitter coil, l x 1.9478e11 / 20 (coil_q10):
* Le = 1.2 nH in stage 1, L_E2 = 0.18 nH in stage 2
.param rcoil1=11.687 rcoil2=1.7530

* Q1 reference, 2 units for 6: N = 3, 0.17 mA from ip1
XQR1a ip1 b1 e1 gnd npn13G2 Nx=1
XQR1b ip1 b1 e1 gnd npn13G2 Nx=1
* 9.0 kohm = 3 x (R_iso1 2.0 kohm + R_S1 1.0 kohm), so the base drops match whatever beta is
XRB1 ip1 b1 gnd rppd w=1u l=34.75u b=0
* 35 ohm = 3 x rcoil1, so Le's DC drop does not pull the mirror; 3.5 ohm of contacts comes off the length
XRE1 e1 gnd gnd rppd w=20u l={(3*rcoil1-3.5)/1.2996e7} b=0
* R_S1 1.0 kohm with C_B1 10 pF: 10 ns filter of the reference noise
XRS1 ip1 vb1 gnd rppd w=1u l=3.62u b=0
XCB1 vb1 gnd cap_cmim w=81.65u l=81.65u

* Q2 reference, 1 unit for 8: N = 8, 0.375 mA from ip2
XQR2 ip2 b2 e2 gnd npn13G2 Nx=1
* 40 kohm = 8 x (R_iso2 4.0 kohm + R_S2 1.0 kohm)
XRB2 ip2 b2 gnd rppd w=1u l=155.4u b=0
* 14 ohm = 8 x rcoil2; 3.5 ohm of contacts taken off the length
XRE2 e2 gnd gnd rppd w=20u l={(8*rcoil2-3.5)/1.2996e7} b=0
* R_S2 1.0 kohm with C_B2 10 pF: 10 ns filter of the reference noise
XRS2 ip2 vb2 gnd rppd w=1u l=3.62u b=0
XCB2 vb2 gnd cap_cmim w=81.65u l=81.65u

* Wire loads, 2 fF a bias net, until the core is drawn
XCW1 ip1 gnd cparasitic c=2f
XCW2 b1 gnd cparasitic c=2f
XCW3 e1 gnd cparasitic c=2f
XCW4 vb1 gnd cparasitic c=2f
XCW5 ip2 gnd cparasitic c=2f
XCW6 b2 gnd cparasitic c=2f
XCW7 e2 gnd cparasitic c=2f
XCW8 vb2 gnd cparasitic c=2f

.ends bias_mirror
