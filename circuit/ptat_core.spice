* PTAT bias core
.subckt ptat_core ip1 ip2 vcc gnd en enb

* Delta-Vbe pair, 8 and 64 units: area ratio 8 gives VT ln 8 = 54 mV at 27 C
* The kit draws each unit's area with a 10 % sigma, so 2 and 16 units moved every current by 3.6 %
* together. 8 and 64 units bring that to 1.8 %.
XQA1 nb nb gnd gnd npn13G2 Nx=1
XQA2 nb nb gnd gnd npn13G2 Nx=1
XQA3 nb nb gnd gnd npn13G2 Nx=1
XQA4 nb nb gnd gnd npn13G2 Nx=1
XQA5 nb nb gnd gnd npn13G2 Nx=1
XQA6 nb nb gnd gnd npn13G2 Nx=1
XQA7 nb nb gnd gnd npn13G2 Nx=1
XQA8 nb nb gnd gnd npn13G2 Nx=1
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
XQB17 pg nb eb gnd npn13G2 Nx=1
XQB18 pg nb eb gnd npn13G2 Nx=1
XQB19 pg nb eb gnd npn13G2 Nx=1
XQB20 pg nb eb gnd npn13G2 Nx=1
XQB21 pg nb eb gnd npn13G2 Nx=1
XQB22 pg nb eb gnd npn13G2 Nx=1
XQB23 pg nb eb gnd npn13G2 Nx=1
XQB24 pg nb eb gnd npn13G2 Nx=1
XQB25 pg nb eb gnd npn13G2 Nx=1
XQB26 pg nb eb gnd npn13G2 Nx=1
XQB27 pg nb eb gnd npn13G2 Nx=1
XQB28 pg nb eb gnd npn13G2 Nx=1
XQB29 pg nb eb gnd npn13G2 Nx=1
XQB30 pg nb eb gnd npn13G2 Nx=1
XQB31 pg nb eb gnd npn13G2 Nx=1
XQB32 pg nb eb gnd npn13G2 Nx=1
XQB33 pg nb eb gnd npn13G2 Nx=1
XQB34 pg nb eb gnd npn13G2 Nx=1
XQB35 pg nb eb gnd npn13G2 Nx=1
XQB36 pg nb eb gnd npn13G2 Nx=1
XQB37 pg nb eb gnd npn13G2 Nx=1
XQB38 pg nb eb gnd npn13G2 Nx=1
XQB39 pg nb eb gnd npn13G2 Nx=1
XQB40 pg nb eb gnd npn13G2 Nx=1
XQB41 pg nb eb gnd npn13G2 Nx=1
XQB42 pg nb eb gnd npn13G2 Nx=1
XQB43 pg nb eb gnd npn13G2 Nx=1
XQB44 pg nb eb gnd npn13G2 Nx=1
XQB45 pg nb eb gnd npn13G2 Nx=1
XQB46 pg nb eb gnd npn13G2 Nx=1
XQB47 pg nb eb gnd npn13G2 Nx=1
XQB48 pg nb eb gnd npn13G2 Nx=1
XQB49 pg nb eb gnd npn13G2 Nx=1
XQB50 pg nb eb gnd npn13G2 Nx=1
XQB51 pg nb eb gnd npn13G2 Nx=1
XQB52 pg nb eb gnd npn13G2 Nx=1
XQB53 pg nb eb gnd npn13G2 Nx=1
XQB54 pg nb eb gnd npn13G2 Nx=1
XQB55 pg nb eb gnd npn13G2 Nx=1
XQB56 pg nb eb gnd npn13G2 Nx=1
XQB57 pg nb eb gnd npn13G2 Nx=1
XQB58 pg nb eb gnd npn13G2 Nx=1
XQB59 pg nb eb gnd npn13G2 Nx=1
XQB60 pg nb eb gnd npn13G2 Nx=1
XQB61 pg nb eb gnd npn13G2 Nx=1
XQB62 pg nb eb gnd npn13G2 Nx=1
XQB63 pg nb eb gnd npn13G2 Nx=1
XQB64 pg nb eb gnd npn13G2 Nx=1

* Dummy ring of the pair's 9 by 8 array, base and emitter on ground
* Each collector sits on pg, because a unit with all four terminals on ground stops gmin stepping with a
* singular matrix.
XQD1 pg gnd gnd gnd npn13G2 Nx=1
XQD2 pg gnd gnd gnd npn13G2 Nx=1
XQD3 pg gnd gnd gnd npn13G2 Nx=1
XQD4 pg gnd gnd gnd npn13G2 Nx=1
XQD5 pg gnd gnd gnd npn13G2 Nx=1
XQD6 pg gnd gnd gnd npn13G2 Nx=1
XQD7 pg gnd gnd gnd npn13G2 Nx=1
XQD8 pg gnd gnd gnd npn13G2 Nx=1
XQD9 pg gnd gnd gnd npn13G2 Nx=1
XQD10 pg gnd gnd gnd npn13G2 Nx=1
XQD11 pg gnd gnd gnd npn13G2 Nx=1
XQD12 pg gnd gnd gnd npn13G2 Nx=1
XQD13 pg gnd gnd gnd npn13G2 Nx=1
XQD14 pg gnd gnd gnd npn13G2 Nx=1
XQD15 pg gnd gnd gnd npn13G2 Nx=1
XQD16 pg gnd gnd gnd npn13G2 Nx=1
XQD17 pg gnd gnd gnd npn13G2 Nx=1
XQD18 pg gnd gnd gnd npn13G2 Nx=1
XQD19 pg gnd gnd gnd npn13G2 Nx=1
XQD20 pg gnd gnd gnd npn13G2 Nx=1
XQD21 pg gnd gnd gnd npn13G2 Nx=1
XQD22 pg gnd gnd gnd npn13G2 Nx=1
XQD23 pg gnd gnd gnd npn13G2 Nx=1
XQD24 pg gnd gnd gnd npn13G2 Nx=1
XQD25 pg gnd gnd gnd npn13G2 Nx=1
XQD26 pg gnd gnd gnd npn13G2 Nx=1
XQD27 pg gnd gnd gnd npn13G2 Nx=1
XQD28 pg gnd gnd gnd npn13G2 Nx=1
XQD29 pg gnd gnd gnd npn13G2 Nx=1
XQD30 pg gnd gnd gnd npn13G2 Nx=1
XQD31 pg gnd gnd gnd npn13G2 Nx=1
XQD32 pg gnd gnd gnd npn13G2 Nx=1
XQD33 pg gnd gnd gnd npn13G2 Nx=1
XQD34 pg gnd gnd gnd npn13G2 Nx=1
XQD35 pg gnd gnd gnd npn13G2 Nx=1
XQD36 pg gnd gnd gnd npn13G2 Nx=1
XQD37 pg gnd gnd gnd npn13G2 Nx=1
XQD38 pg gnd gnd gnd npn13G2 Nx=1

* R_P, 2.2 kohm rppd: 54 mV / 25 uA; the stage drop resistors are rppd too, so they track it
XRP eb gnd gnd rppd w=1u l=8.35u b=0

* C_H, 1.5 pF from the switched rail: holds the PMOS gates to their sources through supply steps
XCH vsw pg cap_cmim w=31.6u l=31.6u
* C_N, 0.5 pF: dominant pole of the core loop at nb. 1.0 pF held the core 12 % low 200 ns after a
* wake-up at slow_cold, and a current kick into nb still settles without overshoot at every corner.
XCN nb gnd cap_cmim w=18.2u l=18.2u

* PMOS mirror, 25 uA a unit at W/L = 9u/1.5u; long channel for output resistance
XMA nb pg vsw vsw sg13_lv_pmos w=9u l=1.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XMB pg pg vsw vsw sg13_lv_pmos w=9u l=1.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u

* Outputs: 8.32 units = 0.208 mA for the Q1 reference, 33 units = 0.825 mA for Q2's
* Ic1 sits 20 % above the 0.52 mA of 1/gm1 = 50 ohm, which buys 0.7 dB of S21 and 0.36 dB of noise figure at slow_hot.
XMO1 ip1 pg vsw vsw sg13_lv_pmos w=74.88u l=1.5u ng=16 as=15.63p ad=14.23p ps=90.92u pd=80.96u
XMO2 ip2 pg vsw vsw sg13_lv_pmos w=297u l=1.5u ng=66 as=57.78p ad=56.43p ps=331.68u pd=322.08u

* Start-up: R_SU, 0.2 Mohm, lifts su with the switched rail, and M_S1 pulls the PMOS
* gates down, so the core is at half current by VCC = 0.9 V
* R_SU hangs on the switched rail, so it draws nothing in power-down.
XRSU vsw su gnd rppd w=0.5u l=390u b=0
* Q_SU holds su one Vbe up, because a wake-up at full supply would lift su to VCC in 4 ns, long before
* the release, and put 1.6 V on M_S1's gate
XQSU su su gnd gnd npn13G2 Nx=1
* M_S1, 6 um: starts the core as fast from one Vbe of drive as the 2 um device did from the supply
XMS1 pg su gnd gnd sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Release: M_SD copies a third of the unit current, M_SR and M_SN double it onto su;
* 0.67 of the unit current outruns R_SU's 7 uA once the core is at about half current
* M_SR and M_SN are 1 and 2 um wide, so M_SR's gate stays under 1.2 V while the stronger M_S1 pulls pg down.
XMSD sd pg vsw vsw sg13_lv_pmos w=3u l=1.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSR sd sd gnd gnd sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN su sd gnd gnd sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Power-down: the header opens the core's PMOS sources and wells, thick oxide because its gate swings the
* whole supply. 400 um keeps its drop under 50 mV at slow_cold, where MO2 has about 0.5 V of Vsd.
XMH vsw hdr vcc vcc sg13_hv_pmos w=400u l=0.4u ng=20

* header driver: fast off, slow on
* R_RAMP, 40 kohm, into C_RAMP, 0.33 pF, from the rail ramps the rail over about 70 ns at a wake-up, so the
* core starts as on a supply ramp and no thin-oxide drain sees the full supply before its node has come up.
* M_HN, 10 um, holds hdr down while the supply ramps up through 0.8 V, where a narrow one let the header lag.
XMHP hdr en vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1
XMHN ramp en gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2
XRRAMP hdr ramp gnd rppd w=0.5u l=80u b=0
XCRAMP vsw hdr cap_cmim w=18.2u l=18.2u

* clamp driver: fast release, slow engage
* The 0.3/4 um pull-up lets the rail collapse through the core before the clamps pull its drains to ground.
XMCP clamp en vcc vcc sg13_hv_pmos w=0.3u l=4u ng=1
XMCN clamp en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1

* clamps on the rail, the pair's base and both outputs, 1 um so that a live core overrides them
* The rail's clamp follows hdr, so it holds the rail until the header conducts. On clamp it let go at once,
* and hdr's fall pulled the floating rail below ground through C_RAMP.
XMKV vsw hdr gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMKN nb clamp gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMK1 ip1 clamp gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMK2 ip2 clamp gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* inverted enable for the R_b3 header, the hold and the reset of the mirror's ready flag
* 8 and 4 um, as when it drove the 1000 um divider header, so the ready flag resets within nanoseconds.
XMEP enb en vcc vcc sg13_hv_pmos w=8u l=0.4u ng=2
XMEN enb en gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1

.ends ptat_core
