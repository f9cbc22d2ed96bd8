* Cascode core
.subckt cascode_core ls2 e2 col3 lp2 rfout vb2 vcc gnd gnd_b3 gnd_dec2 en enb

* Cc, 0.34 pF: DC block into Q2's base, in series with Ls it sets the inter-stage resonance
XCc ls2 base2 cap_cmim w=15u l=15u
* R_iso2, 0.53 kohm: keeps Q2's base low at the 50 MHz two-tone difference, so IM3 stays low
XRiso2 vb2 base2 gnd rppd w=1u l=1.76u b=0

* Transconductor, 8 units at 3.2 mA: gm2 = 124 mS
XQ2a mid base2 e2 gnd npn13G2 Nx=1
XQ2b mid base2 e2 gnd npn13G2 Nx=1
XQ2c mid base2 e2 gnd npn13G2 Nx=1
XQ2d mid base2 e2 gnd npn13G2 Nx=1
XQ2e mid base2 e2 gnd npn13G2 Nx=1
XQ2f mid base2 e2 gnd npn13G2 Nx=1
XQ2g mid base2 e2 gnd npn13G2 Nx=1
XQ2h mid base2 e2 gnd npn13G2 Nx=1

* Cascode device, 8 units like Q2 so both run at the same density
XQ3a col3 base3 mid gnd npn13G2 Nx=1
XQ3b col3 base3 mid gnd npn13G2 Nx=1
XQ3c col3 base3 mid gnd npn13G2 Nx=1
XQ3d col3 base3 mid gnd npn13G2 Nx=1
XQ3e col3 base3 mid gnd npn13G2 Nx=1
XQ3f col3 base3 mid gnd npn13G2 Nx=1
XQ3g col3 base3 mid gnd npn13G2 Nx=1
XQ3h col3 base3 mid gnd npn13G2 Nx=1
* R_b3, 1.0 kohm: feeds Q3's base from VCC, so Vce2 = VCC - Vbe3
XRb3 feed3 base3 gnd rppd w=1u l=3.6u b=0
* Header of R_b3, thick oxide: opens Q3's base feed in power-down. It carries only Q3's base current.
XMb3 feed3 enb vcc vcc sg13_hv_pmos w=20u l=0.4u ng=2

* Q3's base hold in power-down: 11 equal rppd bars of 30 kohm, 3 above base3 and 8 below, put it at
* 8/11 VCC for 4.8 uA at 1.6 V, so Vce3 = 0.27 VCC + Vbe3 and Vce2 = 0.73 VCC - Vbe3 both stay under
* 1.2 V for any Vbe3 up to 0.76 V. MOS diode stacks moved the level from 0.74 to 1.40 V over the corners.
* With 13 bars of 62 kohm at 9/13 VCC the hold lagged a 1 us supply ramp by 0.36 V at its end, and Q3 passed
* 1.3 V at -40 C, where Q2's leakage holds Vbe3 near 0.6 V.
* Its two switches are 1 um wide, because they carry only the 4.8 uA.
XMht hold1 en vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1
XRh1 hold1 hold2 gnd rppd w=0.5u l=58u b=0
XRh2 hold2 hold3 gnd rppd w=0.5u l=58u b=0
XRh3 hold3 base3 gnd rppd w=0.5u l=58u b=0
XRh4 base3 hold4 gnd rppd w=0.5u l=58u b=0
XRh5 hold4 hold5 gnd rppd w=0.5u l=58u b=0
XRh6 hold5 hold6 gnd rppd w=0.5u l=58u b=0
XRh7 hold6 hold7 gnd rppd w=0.5u l=58u b=0
XRh8 hold7 hold8 gnd rppd w=0.5u l=58u b=0
XRh9 hold8 hold9 gnd rppd w=0.5u l=58u b=0
XRh10 hold9 hold10 gnd rppd w=0.5u l=58u b=0
XRh11 hold10 hold11 gnd rppd w=0.5u l=58u b=0
XMhb hold11 enb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
* C_vb, 4.1 pF from VCC through R_vb, 1 kohm: carries Q3's base up with a supply ramp, which the hold's 65 kohm
* with C_b3 alone follows 0.16 V late. It also slows the base's fall at a power-down, where Q2's collector
* floats up behind it, so 4 pF sets Q3 at the end of a ramp at -40 C and Q2 at a power-down at 125 C to about
* 1.15 V each, extracted. R_vb sits on the base's side and C_vb's bottom plate on VCC, because the plate's
* 35 fF to the substrate, hung on the base past R_stop, cost 0.06 dB of S21 at slow_hot.
XRvb base3 vbtop gnd rppd w=1u l=3.6u b=0
XCvb vbtop vcc cap_cmim w=52u l=52u
* Bleeder, 2 to 7 uA while en is high: keeps Q3 on before Q2's current arrives at a wake-up, so Q2's
* collector sits one Vbe under Q3's base and not at VCC less a leakage Vbe (1.31 V at 1.6 V and 125 C)
XMbl mid en gnd gnd sg13_hv_nmos w=0.3u l=4u ng=1
* C_b3, 2.0 pF: grounds Q3's base at RF
* C_b3 and the supply bypass return on pins of their own, so that the stage can put 20 pH in each path.
XCb3 base3 cb3 cap_cmim w=36.5u l=36.5u
* R_stop, 22 ohm: damps Q3's base against C_b3's ground return, whose inductance makes the output
* resistance negative from 110 to 150 GHz at the fast corners
XRstop cb3 gnd_b3 gnd rppd w=20u l=1.42u b=0

* R2, 5 ohm rsil: load loss with a 15 mV DC drop at 3 mA
XR2 lp2 vcc gnd rsil w=4u l=1.58u b=0
* Cout, 56 fF: output coupling, sized with Lp2 for the most S21 at slow_hot
XCout col3 rfout cap_cmim w=6.1u l=6.1u

* Supply bypass beside R2, so the load returns to ground at RF whatever the feed
* C_dec2, 2.0 pF: -j2.6 ohm at 31 GHz
XCdec2 vcc gnd_dec2 cap_cmim w=36.5u l=36.5u
* R_damp 10 ohm and C_damp 6.0 pF: damp the resonance of the bypass with the supply feed
XRdamp vcc damp gnd rppd w=20u l=0.5u b=0
XCdamp damp gnd_dec2 cap_cmim w=63.2u l=63.2u

.ends cascode_core
