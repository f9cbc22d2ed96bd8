* Base-bias mirror
.subckt bias_mirror ip1 ip2 vb1 vb2 vcc gnd

* Emitter coil DC resistance of each RF stage
.param rcoil1=9.74 rcoil2=1.75

* Q1 reference, 2 units, N = 3
XQR1a ip1 b1 e1 gnd npn13G2 Nx=1
XQR1b ip1 b1 e1 gnd npn13G2 Nx=1
XRB1 ip1 b1 gnd rppd w=1u l=34.75u b=0
XRE1 e1 gnd gnd rppd w=20u l={(3*rcoil1-3.5)/1.2996e7} b=0
XRS1 ip1 vb1 gnd rppd w=1u l=3.62u b=0
XCB1 vb1 gnd cap_cmim w=81.65u l=81.65u

* Q2 reference, 1 unit, N = 8
XQR2 ip2 b2 e2 gnd npn13G2 Nx=1
XRB2 ip2 b2 gnd rppd w=1u l=155.4u b=0
XRE2 e2 gnd gnd rppd w=20u l={(8*rcoil2-3.5)/1.2996e7} b=0
XRS2 ip2 vb2 gnd rppd w=1u l=3.62u b=0
XCB2 vb2 gnd cap_cmim w=81.65u l=81.65u

* Wire loads
XCW1 ip1 gnd cparasitic c=2f
XCW2 b1 gnd cparasitic c=2f
XCW3 e1 gnd cparasitic c=2f
XCW4 vb1 gnd cparasitic c=2f
XCW5 ip2 gnd cparasitic c=2f
XCW6 b2 gnd cparasitic c=2f
XCW7 e2 gnd cparasitic c=2f
XCW8 vb2 gnd cparasitic c=2f

.ends bias_mirror
