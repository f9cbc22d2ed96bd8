* Base-bias mirror
.subckt bias_mirror ip1 ip2 vb1 vb2 vcc gnd enb enb1

* DC resistance of each emitter coil, l x 1.9478e11 / 20 (coil_q10):
* Le = 1.2 nH gives 11.687 ohm, L_E2 = 0.055 nH gives 0.5356 ohm.
* rppd lengths: 78 ohm + 256.9 ohm/um at w = 1 um; 1.75 ohm of contacts + 6.5 ohm/um at w = 40 um

* Q1 reference, 2 units for 6: N = 3, 0.17 mA from ip1
XQR1a ip1 b1 e1 gnd npn13G2 Nx=1
XQR1b ip1 b1 e1 gnd npn13G2 Nx=1
* 9.0 kohm = 3 x (R_iso1 2.0 kohm + R_S1 1.0 kohm), so the base drops match whatever beta is
XRB1 ip1 b1 gnd rppd w=1u l=34.75u b=0
* 35 ohm = 3 x 11.687 ohm, so Le's DC drop does not pull the mirror (3.5 ohm of contacts at w = 20 um)
XRE1 e1 gnd gnd rppd w=20u l=2.43u b=0
* R_S1 1.0 kohm with C_B1 10 pF: 10 ns filter of the reference noise
* Each 10 pF is two cap_cmim of 5 pF, because the kit allows at most 5625 um2 of MIM in one device (MIM.g).
XRS1 ip1 vb1 gnd rppd w=1u l=3.62u b=0
XCB1a vb1 gnd cap_cmim w=57.73u l=57.73u
XCB1b vb1 gnd cap_cmim w=57.73u l=57.73u

* Q2 reference, 2 units for 8: N = 4, Ic2 / 4 from ip2
* Two units halve the share of one unit's 10 % area sigma in Ic2's spread.
XQR2a ip2 b2 e2a gnd npn13G2 Nx=1
XQR2b ip2 b2 e2b gnd npn13G2 Nx=1
* 6.12 kohm = 4 x (R_iso2 0.53 kohm + R_S2 1.0 kohm)
XRB2 ip2 b2 gnd rppd w=1u l=23.52u b=0
* 8 x 0.5356 ohm is 4.28 ohm a unit, under the kit's shortest rppd at this width (0.5 um, 5.0 ohm)
* The extra 0.72 ohm puts Ic2 about 1 % low. A wider bar does not fit between RE1 and RE2a.
XRE2a e2a gnd gnd rppd w=40u l=0.5u b=0
XRE2b e2b gnd gnd rppd w=40u l=0.5u b=0
* R_S2 1.0 kohm with C_B2 10 pF, as for Q1
XRS2 ip2 vb2 gnd rppd w=1u l=3.62u b=0
XCB2a vb2 gnd cap_cmim w=57.73u l=57.73u
XCB2b vb2 gnd cap_cmim w=57.73u l=57.73u

* End dummies of the reference row, off with base and emitter on ground
* Each collector sits on its neighbour's reference collector, because a unit with all four terminals on
* ground has no bias for its self-heating network and stopped gmin stepping with a singular matrix.
XQD1 ip1 gnd gnd gnd npn13G2 Nx=1
XQD2 ip2 gnd gnd gnd npn13G2 Nx=1

* Ready flag for the input stage: enb1 closes the divider's header only once vb1 has caught up with ip1
* With the header closed and no Ic1, Q1's collector sits at 0.8 VCC, 1.28 V at 1.6 V, so Q1 must carry
* current before its collector is lifted. vb1 is the last node of Q1's bias to settle, behind C_B1.
* Comparator, thick oxide: one 3 um finger on ip1 against eight on vb1 trips 30 to 40 mV before vb1 settles,
* with room above the 0.2 to 3 mV that vb1 finally sits under ip1. The gates draw nothing from either node.
XMCA ready ip1 tail gnd sg13_hv_nmos w=3u l=2u ng=1
XMCB load vb1 tail gnd sg13_hv_nmos w=24u l=2u ng=8
* R_T, 20 kohm: about 5 uA of tail current, which runs only while ip1 is up
XRT tail gnd gnd rppd w=0.5u l=40u b=0
* PMOS mirror, 4/2 um: long channel, so its copy does not move with the output's swing
XMLB load load vcc vcc sg13_hv_pmos w=4u l=2u ng=1
XMLA ready load vcc vcc sg13_hv_pmos w=4u l=2u ng=1
* reset from enb, and a weak latch from enb1, so a settled amplifier never lets go of its header
* The 1/0.45 um reset overrides the 0.3/4 um latch at once.
XMRA ready enb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMK ready enb1 vcc vcc sg13_hv_pmos w=0.3u l=4u ng=1
* Output: fast off, slow on. R_D, 41 kohm, with the header's gate (about 2 pF from its area) delays the closing
* by 50 to 85 ns, while vb1 covers the comparator's last 30 to 40 mV. The 16 um pull-up, as in the PTAT core's
* enable inverter, opens the 1000 um header within about 10 ns of en falling, and the 4 um pull-down leaves R_D
* to set the slew.
XMOP enb1 ready vcc vcc sg13_hv_pmos w=8u l=0.4u ng=2
XMON enb1 ready slow gnd sg13_hv_nmos w=4u l=0.45u ng=1
XRD slow gnd gnd rppd w=0.5u l=80u b=0

.ends bias_mirror
