* Common-base input core
.subckt cb_core rfin col lp1 vb1 vcc gnd gnd_b1 gnd_dec1 enb1 gain_low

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
* Its gate, enb1, comes from the mirror's ready flag and not from enb, so it closes only once Ic1 flows.
XMdrop feed1 enb1 vcc vcc sg13_hv_pmos w=1000u l=0.4u ng=50
* C_dec1, 2.0 pF: AC ground for the load below R_drop
XCdec1 drop gnd_dec1 cap_cmim w=36.5u l=36.5u

* Gain step: a shunt from Q1's collector to ground, on with gain_low high, takes about 10 dB ahead of Q2
* M_SW, 12 um thin oxide: with C_BLK's reactance a step of 8.5 to 10.0 dB over the corners, extracted, after the coil retune.
* Two fingers share one drain, which gives the least Ron x Coff (0.34 ps at tt).
* Its gate has no resistor of its own: the driver's channel lets it float at RF, and an rppd bar would hang
* its end capacitance there.
XMsw swd swg gnd gnd sg13_lv_nmos w=12u l=0.13u ng=2
* C_BLK, 0.2 pF: holds Q1's collector voltage off the switch's channel, -j26 ohm at 31 GHz in the shunt
XCblk col swd cap_cmim w=11.5u l=11.5u
* M_B, a small thick-oxide PMOS: holds the drain at 4/7 of VCC while the switch is off, where the reverse-
* biased junction takes 0.1 dB less gain than at ground, and lets go when gain_low rises, so that the switch
* pulls the channel to ground. It adds under 1 fF at the drain, where a 100 kohm rppd bar added 5 fF.
* At the gate level, Q1's collector overshoot at a wake-up carried the drain to 1.23 V, so it takes the tap
* below and is wide enough to clamp that overshoot.
XMb swd gain_low vg3 vg3 sg13_hv_pmos w=2u l=0.45u

* Gate level, 5/7 of VCC from the header: 1.00 V at 1.4 V and 1.14 V at 1.6 V, under 1.2 V on the thin
* oxide, and at ground in power-down. The drop node was tried first, and a strong input pulled it down
* with the gate drive. Seven equal bars keep the ratio.
XRv1 feed1 vg1 gnd rppd w=0.5u l=40u b=0
XRv2 vg1 vgate gnd rppd w=0.5u l=40u b=0
XRv3 vgate vg3 gnd rppd w=0.5u l=40u b=0
XRv4 vg3 vg4 gnd rppd w=0.5u l=40u b=0
XRv5 vg4 vg5 gnd rppd w=0.5u l=40u b=0
XRv6 vg5 vg6 gnd rppd w=0.5u l=40u b=0
XRv7 vg6 gnd gnd rppd w=0.5u l=40u b=0

* Drivers, thick oxide because gain_low swings to VCC
XMip glb gain_low vcc vcc sg13_hv_pmos w=1u l=0.45u
XMin glb gain_low gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMdp swg glb vgate vgate sg13_hv_pmos w=1u l=0.45u
XMdn swg glb gnd gnd sg13_hv_nmos w=0.5u l=0.45u

.ends cb_core
