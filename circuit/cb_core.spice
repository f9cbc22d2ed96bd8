* Common-base input core
.subckt cb_core rfin col lp1 vb1 vcc gnd gnd_b1 gnd_dec1 enb

* Input device, 6 units at 0.62 mA: 1/gm1 = 42 ohm, still a -19 dB match with Le, and more gain and less noise at slow_hot
XQ1a col base rfin gnd npn13G2 Nx=1
XQ1b col base rfin gnd npn13G2 Nx=1
XQ1c col base rfin gnd npn13G2 Nx=1
XQ1d col base rfin gnd npn13G2 Nx=1
XQ1e col base rfin gnd npn13G2 Nx=1
XQ1f col base rfin gnd npn13G2 Nx=1

* R_iso1, 2.0 kohm: keeps the mirror's 10 pF off Q1's base at RF
XRiso1 vb1 base gnd rppd w=1u l=7.48u b=0
* C_b1, 2.0 pF: -j2.6 ohm at 31 GHz grounds the base against rb
* C_b1 and C_dec1 return on pins of their own, so that the stage can put 20 pH in each path.
XCb1 base gnd_b1 cap_cmim w=36.5u l=36.5u

* R1, 2.5 ohm rsil: light damping of the Lp1 peak, whose own loss sets most of it
XR1 lp1 drop gnd rsil w=8u l=1.58u b=0
* R_drop 0.469 kohm and R_tap 1.875 kohm: Q1's collector sits at 0.80 VCC less Ic1 x 0.375 kohm
* The drop grows with the supply as well as with Ic1, so Vce1 stays under 1.15 V at 1.6 V and -40 C while Q1's
* collector stays above its base at 1.4 V and 125 C, which a drop in Ic1 alone cannot do.
* The Thevenin resistance fell with Ic1's rise, so Ic1 x 0.375 kohm is the drop of 0.52 mA x 0.45 kohm before it.
XRdrop drop feed1 gnd rppd w=1u l=1.48u b=0
XRtap drop gnd gnd rppd w=1u l=7.0u b=0
* Header of the divider, thick oxide for its gate's full swing: opens R_drop in power-down, so Q1's
* collector falls to ground with its emitter. 1000 um gives 10 ohm at tt, taken out of R_drop (0.458 kohm).
XMdrop feed1 enb vcc vcc sg13_hv_pmos w=1000u l=0.4u ng=50
* C_dec1, 2.0 pF: AC ground for the load below R_drop
XCdec1 drop gnd_dec1 cap_cmim w=36.5u l=36.5u

.ends cb_core
