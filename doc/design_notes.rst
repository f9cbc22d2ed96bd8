Design notes
============

These notes keep the sizes that differ from the plan, each design failure with its cause and fix, every attempt at a row that missed, and the runs made outside CI. Every figure names the run that made it. "Extracted" means that the drawn cores were simulated from their layouts after capacitance-only extraction, with the coils, the 20 pH returns and the wire loads between the blocks as schematics. Since 2026-12-23 all four cores are drawn. Earlier extracted figures had the PTAT core as its schematic. "Schematic" means the figure was taken before the cores were drawn, with the estimated wire loads.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Part
     - Value
     - Reason
   * - Le
     - 1.2 nH
     - Tunes out Q1's emitter capacitance in the band, and feeds Q1's DC to ground
   * - Lp1, R1
     - 1.35 nH, 2.5 ohm
     - Peaks stage 1 near the top of the band. R1 is kept small, because the coil's own loss sets most of the damping. Lp1 was 1.6 nH until the gain step loaded Q1's collector (see "Gain step").
   * - Ls, Cc
     - 0.85 nH, 0.34 pF
     - Series network between the stages, centred on the extracted cores so that slow_hot keeps 11 dB at both band edges. With Lp1 it also sets the gain step. Ls was 1.15 nH before the gain step.
   * - L_E2
     - 0.055 nH
     - gm2·ω·L_E2 = 1.3 at 31 GHz. It was 0.18 nH in the first circuit, 0.15 nH on the first schematic, 0.09 nH on the first extracted cores and 0.06 nH before the gain step. It was lowered each time to win back gain at slow_hot, last from the gain step's off switch.
   * - R_stop
     - 22 ohm, rppd w = 20 um
     - In series with C_b3. It damps Q3's base against C_b3's 20 pH ground return, which made the output resistance negative from 110 to 150 GHz at the fast corners (see "Stability above 80 GHz").
   * - Lp2, Cout
     - 0.31 nH, 56 fF
     - Output network, set for the most S21 at slow_hot with the extracted collector capacitance. It was 0.35 nH and 47 fF before the gain step.
   * - R_iso2
     - 0.53 kohm
     - Holds Q2's base to about 0.6 kohm at the 50 MHz two-tone difference (review finding 14)
   * - Q2 reference
     - 2 units, N = 4, RB2 = 6.12 kohm
     - Two units halve one unit's share of Ic2's spread (finding 18). RB2 is N (R_iso2 + R_S2) (finding 25).
   * - RE2a, RE2b
     - 5.0 ohm each, rppd w = 40 um, l = 0.5 um
     - 8 times L_E2's DC resistance (4.28 ohm) for each reference unit, rounded up to the kit's shortest rppd, which puts Ic2 about 1 % low (``dc`` of 2026-12-23 on the sources of commit 7ba50b2 reads mirror2_error_pct = -1.5 % at tt). A wider bar does not fit between RE1 and RE2a. The rppd body is flat over temperature, as the coil model is.
   * - Q2 mirror input
     - 33 PMOS units, 0.81 mA
     - Ic2 = 3.23 mA at tt, 8 % above the plan, for IIP3 and gain within the 8 mW power target
   * - Q1 mirror input
     - 8.32 PMOS units, 0.208 mA
     - Ic1 = 0.62 mA at tt, a fifth above the plan's 0.52 mA, which buys 0.7 dB of S21 and 0.36 dB of noise figure at slow_hot (see "Gain yield")
   * - R_drop, R_tap
     - 0.469 kohm, 1.875 kohm
     - Q1's collector sits at 0.80 VCC less Ic1 times 0.375 kohm (findings 16 and 22). The Thevenin resistance was 0.45 kohm until Ic1 rose, so the drop is unchanged.
   * - ΔVbe pair
     - 8 and 64 units
     - The kit draws every unit's area with a 10 % sigma, so 2 and 16 units moved every current together by 3.6 %. 8 and 64 units give 1.8 %.
   * - Mirror dummies
     - 2 units, base and emitter on ground
     - Each collector sits on the neighbouring reference's collector, ``ip1`` or ``ip2`` (see "Convergence")
   * - C_B1, C_B2
     - 2 x 5 pF each
     - 10 pF filters drawn as two cap_cmim, because the PDK allows at most 5625 um2 of MIM in one device (MIM.g)
   * - C_N
     - 0.5 pF
     - Halved from 1.0 pF, which sped the core's start after a wake-up without overshoot (see "Power-down")
   * - Core header
     - sg13_hv_pmos, 400/0.4 um
     - Under 50 mV of drop at slow_cold, where MO2 has about 0.5 V of Vsd
   * - Divider header
     - sg13_hv_pmos, 1000/0.4 um
     - 10 ohm at tt in series with R_drop, which is 10 ohm shorter (0.458 kohm), so Q1's headroom holds
   * - R_b3 header
     - sg13_hv_pmos, 20/0.4 um
     - Carries only Q3's base current
   * - Q3's base hold
     - 11 rppd bars of 30 kohm, 3 over 8, and C_vb 4.1 pF through R_vb 1 kohm from VCC
     - 8/11 of VCC for 4.8 uA at 1.6 V, and C_vb carries the base along a supply ramp (see "Wake-up stress")
   * - Ready flag
     - thick-oxide comparator, one 3/2 um finger on ``ip1`` against eight on ``vb1``, R_T 20 kohm, R_D 41 kohm
     - Trips 30 to 40 mV before ``vb1`` settles, and R_D with the divider header's gate delays the header by 50 to 85 ns
   * - Bleeder
     - sg13_hv_nmos, 0.3/4 um, gated by ``en``
     - 2 to 7 uA through Q3 while Q2 waits for its bias
   * - R_RAMP, C_RAMP
     - 40 kohm, 0.33 pF
     - Ramp the core's switched rail over about 70 ns at a wake-up, so no thin-oxide drain sees the whole supply
   * - Q_SU
     - 1 npn13G2 unit as a diode
     - Holds su at one Vbe at a wake-up at full supply

Before the power-down mode, the PTAT core's thin-oxide MOS devices kept every terminal pair at or under 1.14 V through the supply ramp and at 1.6 V (a trial on the ``dc`` decks of the margin release). The project's row ``thin_oxide`` now judges them through both modes and transitions (see "Power-down"). The supply power at tt is 8.19 mW, Ic1 is 0.621 mA and Ic2 is 3.22 mA (extracted, ``dc`` in the ``signoff run`` of 2026-12-23 with all four cores drawn). The mirror ratio errors are within 2.1 % wherever ``dc`` runs in CI (extracted) and within 3.7 % at the crossings below.

Q1's headroom
-------------

The first drop was Ic1 times 0.96 kohm, which is PTAT. Vce1 reached 1.198 V at 1.6 V and -40 C, and Q1's collector-base voltage was near 0 V at 1.4 V and 125 C. The two ends also sit at opposite supplies, so Q1's collector now hangs on a divider from VCC (R_drop to VCC, R_tap to ground). The drop grows with the supply as well as with Ic1, which a drop in Ic1 alone cannot do. One resistor replaces the CTAT current that the plan suggested, and no second Vbe is stacked. Both parts are ratios of rppd, so the resistor corners cancel.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Attempt
     - Vce1 at 1.6 V, -40 C (worst of 20 samples)
     - Vcb1 at 1.4 V, 125 C (worst of 20 samples)
     - Run
   * - Divider at 0.83 VCC, 0.55 kohm
     - 1.133 V
     - -0.036 V (fast_hot, sample 12)
     - ``make breakdown-mismatch``, schematic
   * - Divider at 0.80 VCC, 0.45 kohm (kept)
     - 1.120 V
     - 0.008 V
     - ``make breakdown-mismatch``, schematic
   * - The same, extracted
     - 1.115 V
     - 0.023 V
     - ``make breakdown-mismatch``, extracted
   * - The same, extracted, with R_stop and L_E2 at 0.06 nH
     - 1.124 V (slow_hot, sample 8)
     - 0.043 V (fast_hot, sample 5)
     - ``make breakdown-mismatch`` of 2026-12-22, extracted
   * - Ic1 a fifth higher, divider at 0.80 VCC with 0.375 kohm
     - 1.113 V (slow_hot, sample 18)
     - 0.039 V (fast_hot, sample 20)
     - ``make breakdown-mismatch`` of 2026-12-23, extracted
   * - The same with the divider header, R_drop 10 ohm shorter, and all four cores drawn (kept)
     - 1.115 V (slow_hot, sample 11)
     - 0.018 V (fast_hot, sample 20)
     - ``make breakdown-mismatch`` of 2026-12-23, extracted, after the power-down mode

The nominal figures are rows of the project's own configuration, ``breakdown_cold`` (at most 1.15 V) and ``q1_headroom`` (at least 0 V), at every process. The worst Vce at 1.6 V and 125 C over the same samples is 0.990 V (slow_hot, sample 11, extracted), inside the plan's 1.05 V, and the worst Vce with ``en`` low over the same samples at 1.6 V, -40 and 125 C is 1.084 V (slow_hot at -40 C, sample 13). The divider draws 0.64 mA at 1.5 V. None of the 180 ``dc`` runs and 120 ``powerdown`` runs of the last target stopped. Q1 has 21 mV less headroom in the worst sample than in the run before. The divider header's resistance rises at 125 C and 1.4 V, while the 10 ohm taken out of R_drop was set at tt, and the PTAT core is now drawn too; the two were not run apart. 18 mV is left, and the flat-gain retune, which moves the coils' DC resistance at Q1's collector, will run this target again. In the run of 2026-12-22, 2 of them stopped with 'singular matrix', which "Convergence" traces to the mirror's dummies. This target is not part of CI.

Gain at slow_hot
----------------

S21 at slow_hot falls at the top of the band as the HBTs slow down and the MIM capacitors grow, and it is the row with the least room. Each attempt is listed with the figure before and after.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Attempt
     - S21 at slow_hot
     - Worst of 40 samples
     - Run
   * - First circuit (Ls 1.6 nH, R_iso2 4 kohm)
     - 8.94 dB
     -
     - ``signoff run`` of the first circuit, schematic
   * - 1. R_iso2 0.53 kohm with Ls 1.2 nH, Lp1 1.8 nH, Cc 0.34 pF, L_E2 0.15 nH, Cout 64 fF
     - 11.42 dB
     - 10.73 dB
     - ``signoff sim signoff/truka.toml sparam``, schematic
   * - 2. The same cores drawn as first laid out
     - 5.39 dB, and K of -1263
     -
     - ``signoff sim``, extracted
   * - 3. Mid and collector straps redrawn, coils and L_E2 retuned (Ls 1.0, Lp1 1.5, Lp2 0.35, L_E2 0.09 nH, Cout 47 fF)
     - 10.45 dB
     - 9.46 dB
     - ``signoff sim``, extracted
   * - 4. Ls 1.15 nH and Lp1 1.6 nH, centred on the extracted cores
     - 11.11 dB
     - 10.10 dB
     - ``signoff sim``, extracted
   * - 5. R_stop 22 ohm in series with C_b3 (see "Stability above 80 GHz"), L_E2 0.09 nH
     - 10.59 dB
     -
     - ``sparam`` deck on the extracted netlist of attempt 4 with R_stop added
   * - 6. As 5 with L_E2 0.06 nH, R_stop drawn
     - 11.24 dB
     - 10.02 dB
     - ``signoff run`` of 2026-12-22, extracted
   * - 7. Ic1 a fifth higher, the divider at 0.375 kohm, the ΔVbe pair at 8 and 64 units (kept, see "Gain yield")
     - 11.96 dB
     - 10.90 dB
     - ``signoff run`` of 2026-12-23, extracted

Attempt 2 lost 6 dB and made the output resistance negative above 65 GHz. The first cascode layout ran the mid net (Q2's collectors and Q3's emitters) as a 54 by 10 um Metal3 plate over both rows, which added 20 fF to ground at Q3's emitter. With Q3's base returned through C_b3 and 20 pH, that capacitance made \|S22\| exceed 1 from 67 GHz up. Each Q2 collector now rises straight to the Q3 emitter above it on Metal2, with one narrow link, and K is above 54 at every corner. The Q3 collector strap was a full stack from Metal1 to TopMetal2 along the whole row, 37.5 fF on the output node. It is now Metal1 and Metal2 with the stack at its end only (21.0 fF), and Q1's collector pin stack was narrowed from 12 to 3 um (14.9 to 10.7 fF). The remaining loss was tuned out with the coils. Attempt 3 met the row but not the mismatch row, because the band moved up and slow_hot then missed at 26 GHz. Attempt 4 moved it back down.

Attempt 6 leaves S21 flat within 3.1 to 4.6 dB over the corners, against the stretch row's 1.5 dB, because the fast corners keep their gain at the top of the band. The noise figure at slow_hot was then 6.14 dB, inside the 6.5 dB row but above the plan's 6.0 dB target, because the lower L_E2 gives stage 2 less feedback (see "Noise figure" for the fix). Lp1, Ls and Lp2 were stepped by 2 to 15 % around their values on the extracted cores of attempt 6, and none gave more than 0.02 dB at slow_hot, so they were kept.

Gain yield
----------

Every mismatch sample held 10 dB, but the gain at slow_hot had a mean of 10.87 dB and a sigma of 0.42 dB over the 20 samples of CI, so the mean less three sigma was 9.62 dB (finding 26). The project's row ``gain_three_sigma`` now holds the mean less three sigma at 10 dB or more at tt and slow_hot. The aim is 10.2 dB, because the power-down and gain-step hardware may spend 0.2 dB.

The spread was broken down before a fix was chosen. The sign-off's own slow_hot ``sparam`` deck on the extracted cores was rerun over 40 seeds with the kit's mismatch switched off (``mm_ok=0``) on every device but one group at a time. The sigma of S21's least value in the band, in dB, was:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Group whose mismatch is drawn
     - Before
     - After
     - Mean shift before
   * - Every device
     - 0.46
     - 0.37
     - -0.26
   * - Q1's six units
     - 0.23
     - 0.24
     - -0.14
   * - PTAT core's ΔVbe pair
     - 0.23
     - 0.10
     - +0.05
   * - Mirror reference units
     - 0.21
     - 0.18
     - +0.04
   * - Q2's and Q3's units
     - 0.13
     - 0.13
     - 0.00
   * - PTAT core's resistors, and its PMOS mirror
     - 0.03 each
     - 0.03 each
     - 0.00
   * - Every resistor and capacitor of the three drawn cores
     - 0.01 or less
     - 0.02 or less
     - 0.00

"Before" is the circuit of 2026-12-22 and "after" the one kept here. The resistors and capacitors hardly count, so the spread comes from the kit's 10 % area sigma on each HBT, in these ways:

* The PTAT pair moved every current together. With 2 and 16 units its ln-ratio sigma was 0.075, 3.6 % on every current.
* Each mirror's ratio follows the areas of its reference units against those of its RF units, sqrt(1/2 + 1/6) x 10 % for Q1 and sqrt(1/2 + 1/8) x 10 % for Q2, less what each emitter's DC resistance degenerates. The reference's own emitter resistor does not help, because the PMOS output forces its current.
* The kit's statistical model draws no beta of its own. The area factor scales a unit's base current with its collector current, so the base resistors' drops follow the same draw, and the PMOS outputs and the resistors together give under 0.05 dB.
* Q1's units move stage 1's band, not only its current. A larger Q1 area raises Ic1 through the mirror and also Q1's capacitance, which pulls the 36 GHz end down and lifts the 26 GHz end. In the worst such sample Ic1 was 8 % high and S21 was 10.23 dB at 36 GHz against 12.21 dB at 26 GHz. This is why S21's least value follows the stage-1 gain at 36 GHz more than Ic1, and why Q1's mismatch also lowers the mean.

The nominal gain at slow_hot was the other lever. Scaling one mirror input at a time on the same deck gave 3.5 dB of S21 per unit of ln Ic1 and 2.1 dB per unit of ln Ic2, both falling as the current rises. Raising Ic1 also lowered the noise figure (see "Noise figure"), while raising Ic2 cost about 0.4 mA at tt for every 0.2 dB. Ic1's main cost is Q1's headroom at 1.4 V and 125 C, because the divider drops Ic1 times its Thevenin resistance. That resistance now falls as Ic1 rises, so the drop and both headroom rows stay where they were.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Attempt
     - S21 at slow_hot
     - Mean less three sigma at slow_hot
     - Noise figure at slow_hot
     - Run
   * - Circuit of 2026-12-22
     - 11.24 dB
     - 9.62 dB
     - 6.14 dB
     - ``signoff run``, 20 samples
   * - 1. ΔVbe pair at 8 and 64 units
     - 11.18 dB
     - 9.88 dB
     - 6.16 dB
     - trial, 40 seeds
   * - 2. Ic1 10 % higher alone, the divider unchanged
     - 11.55 dB
     -
     - 5.96 dB
     - trial, Vcb1 0.062 V at slow_hot
   * - 3. As 1, with Ic1 20 % higher and the divider at 0.375 kohm (kept)
     - 11.94 dB
     - 10.68 dB
     - 5.80 dB
     - trial, 40 seeds
   * - 4. As 1, with Ic1 30 % higher and the divider at 0.346 kohm
     - 12.26 dB
     - 11.01 dB
     - 5.65 dB
     - trial, 40 seeds
   * - Attempt 3 in the sign-off
     - 11.96 dB
     - 10.46 dB
     - 5.78 dB
     - ``signoff run`` of 2026-12-23, 20 samples

The trials reran the sign-off's extracted decks in a scratch folder with the sizes changed in the netlist, and count only as trials. Attempt 3 was kept and drawn. Attempt 4 gains 0.3 dB more, but S11 rises to -13.5 dB at fast_hot and the supply power to an estimated 8.45 mW at tt, and its larger gain ahead of Q2 would lower the IIP3 at slow_cold further. At tt the mean less three sigma is 12.74 dB. Attempt 3 gave 10.68 dB over 40 trial seeds, and 10.75 dB over 60 seeds once the dummies were retied, against 10.46 dB over CI's 20 samples. That is how far a sigma from 20 samples moves.

The cost of attempt 3 is 0.31 mW at tt (8.20 mW, inside the plan's 8.5 mW) and 0.5 dB of IIP3 at slow_cold, where the model now reads -11.4 dBm. Q1's unit mismatch is now the largest part of the spread. More Q1 units would cut it, at a cost in capacitance that the trials of the last review put at no gain in noise.

IIP3
----

Q2's base saw about 2.3 kohm at the 50 MHz two-tone difference with R_iso2 at 4 kohm, so the second-order base current mixed back into IM3 (finding 14). Three levers were weighed:

* the base's impedance at 50 MHz, which costs noise and some gain through R_iso2's load on the base,
* Q2's current, which costs supply power,
* the gain ahead of Q2, which costs noise figure and the gain row at slow_hot.

R_iso2 was lowered to 0.53 kohm, which with the 10 pF filter gives about 0.6 kohm at 50 MHz, and Ic2 rose by 8 % within the 8 mW target. The gain ahead of Q2 was kept, because slow_hot has no gain to spare. The two-tone bench also reads the products at Q2's base, which gives stage 1's own IIP3 referred to the input (``iip3_base2_*``).

``make iip3-transient`` runs two tones at 31.000 and 31.050 GHz at -40 and -30 dBm of available power a tone, on the extracted cores. The script takes the tones and products over one 20 ns period of the spacing. The window started at 10 ns at first, then at 40 ns, and now at 120 ns, each time because a settling that moves the gain during the window reads as IM3. The bias network settles in about 10 ns, but the junction temperature of a self-heated npn13G2 settles with a pole near 16 ns (see "Model"), so a window at 40 ns still held a drifting gain. The levels are -40 and -30 dBm because at -50 dBm the products of the fast corners lay under the transient's floor of about -100 dBV.

The figures below come from ``make iip3-transient`` of 2026-12-23 at tt, slow_cold and fast_cold, and ``make iip3-transient IIP3_CORNERS=slow_hot,fast_hot`` of the same day, on the cores of the margin release, before the power-down hardware and with the PTAT core as its schematic. ``make iip3-transient`` was run again at tt, slow_cold and fast_cold with the power-down hardware and all four cores extracted, beside ``make breakdown-mismatch``, ``make datasheet`` and a whole CI run on the same 8 cores. No corner had finished at the bench's 90-minute limit, so that run gave no figure. The PTAT core now simulates as 110 extracted units with 885 fF of wiring, against 72 schematic units before, at the transient's 0.25 ps step. The limit is now 240 minutes, and the run is still to be made alone. The model's IIP3 on the new cores reads within 0.1 dB of its figure on the old ones at every corner. The stage 1 figure is the IIP3 read from the tones and products at Q2's base.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Gain at 31 GHz
     - IIP3 at -40 dBm
     - IIP3 at -30 dBm
     - Stage 1 alone at -30 dBm
   * - tt
     - 17.2 dB
     - -8.2 dBm
     - -8.5 dBm
     - -2.1 dBm
   * - slow_cold
     - 16.1 dB
     - -10.9 dBm
     - -11.0 dBm
     - -3.1 dBm
   * - slow_hot
     - 14.9 dB
     - -7.9 dBm
     - -8.6 dBm
     - -1.8 dBm
   * - fast_hot
     - 18.3 dB
     - -8.9 dBm
     - -9.9 dBm
     - -3.5 dBm
   * - fast_cold
     - 19.0 dB
     - -9.7 dBm
     - -10.0 dBm
     - -5.3 dBm

Every corner clears the -12 dBm row, slow_cold by 1.0 dB at -30 dBm. slow_cold misses the -10 dBm aim by 0.9 to 1.0 dB, and fast_cold meets it by 0.04 dB at -30 dBm. In the release of 2026-12-22, before Ic1 rose by a fifth, the same runs gave -7.7 dBm at tt, -10.3 dBm at slow_cold, -7.3 dBm at slow_hot, -8.3 dBm at fast_hot and -9.4 dBm at fast_cold at -40 dBm, so the change cost 0.3 to 0.6 dB. Stage 1 gives 0.7 dB more gain ahead of Q2, and stage 1's own IIP3, read at Q2's base, fell by 0.9 to 2.6 dB (from 0.2 to -2.1 dBm at tt). slow_cold's currents are lowest, and L_E2 at 0.06 nH leaves Q2 less feedback than the 0.09 nH before it, which gave -9.1 dBm there. The first circuit gave -12.6 dBm at tt and -15.8 dBm at slow_cold. Before R_stop, the fast corners read -11.8 dBm (fast_cold) and -10.3 dBm (fast_hot), because the amplifier oscillated near 148 GHz there and the oscillation mixed with the tones (see "Stability above 80 GHz").

Model
-----

The ``model`` bench runs ``model/characterise.py`` at each corner on the same netlists as the other benches. It simulates the whole amplifier in the ports and supply feed of ``sparam`` (``benches/amplifier_ports.inc``, from which the model also takes its source, input coupling and feed) for its operating point and its S21 at 31 GHz, then one unit of each RF device held at that operating point by ideal sources:

* with self-heating on, for the junction's rise and, from a 1 mV base swing at 50 MHz in a transient, its thermal impedance at the two-tone difference,
* with ``selft=0`` and ``dtemp`` at that rise, swept 20 mV either side in base-emitter voltage. A quintic fit over 12 mV either side gives a1, a2 and a3 of the collector and the base currents, and a second unit 1 K hotter gives their temperature terms,
* with ``selft=0`` in AC, driven at each terminal in turn, for its Y-matrix to ground at 50 MHz and from 1 to 80 GHz.

It then simulates each passive of the two RF cores alone and the bias network at ``vb1`` and ``vb2`` loaded with the stages' base currents, reads the wiring capacitors of the extracted cores, and writes one parameter file. ``model/truka_lna.sv`` builds the nodal equations of the amplifier from those parameters, with each coil and its ground return as an ABCD matrix, and solves them for S21, S11 and the input-referred noise from 1 to 80 GHz. Its two-tone analysis is a Volterra series. The second-order currents of each device are carried through the whole network at 50 MHz and 62 GHz, with the junction temperature in the loop at 50 MHz, and mixed with the tones into the third-order currents, which are carried to the load at 31 GHz. ``iip3_cubic_dbm`` keeps the third-order terms alone, and ``iip3_stage1_dbm`` takes Q1 as the only nonlinear device.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Model S21
     - Transistor S21
     - Error
     - IIP3
     - Cubic only
     - Q1 alone
   * - tt
     - 17.21 dB
     - 17.18 dB
     - 0.03 dB
     - -8.5 dBm
     - -4.9 dBm
     - 0.7 dBm
   * - slow_cold
     - 16.00 dB
     - 16.15 dB
     - 0.16 dB
     - -11.4 dBm
     - -6.4 dBm
     - -1.8 dBm
   * - slow_hot
     - 14.76 dB
     - 14.88 dB
     - 0.12 dB
     - -7.1 dBm
     - -2.9 dBm
     - 1.4 dBm
   * - fast_hot
     - 18.49 dB
     - 18.29 dB
     - 0.20 dB
     - -4.9 dBm
     - -2.0 dBm
     - 3.2 dBm
   * - fast_cold
     - 19.21 dB
     - 19.05 dB
     - 0.16 dB
     - -10.0 dBm
     - -7.2 dBm
     - -0.9 dBm

The figures come from ``signoff run signoff/truka.toml`` of 2026-12-23. The model's S21 stays within 0.4 dB of the transistors from 20 to 45 GHz at every corner, and within 0.09 dB at tt (``make datasheet`` of 2026-12-23). Its noise figure reads 0.3 to 0.55 dB under ``.noise``, because it carries the shot noise of each device and the thermal noise of its base resistance, estimated from the input admittance at 80 GHz, but not the emitter and collector resistances. No row is judged on the model's noise.

The transistor two-tone above is the model's held-out check:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Model
     - Transistor, -40 dBm
     - Difference
   * - tt
     - -8.5 dBm
     - -8.2 dBm
     - -0.3 dB
   * - slow_cold
     - -11.4 dBm
     - -10.9 dBm
     - -0.6 dB
   * - fast_cold
     - -10.0 dBm
     - -9.7 dBm
     - -0.2 dB
   * - slow_hot
     - -7.1 dBm
     - -7.9 dBm
     - +0.8 dB
   * - fast_hot
     - -4.9 dBm
     - -8.9 dBm
     - +4.0 dB

At tt, slow_cold and fast_cold, the corners that the model is checked at, the model reads 0.2 to 0.6 dB under the transistors. At slow_hot it reads 0.8 dB over them, and at fast_hot 4.0 dB over them (3.7 dB in the release of 2026-12-22). In that release the fast_hot spectrum held no spurious tone, but its IM3 was lopsided (the upper product 1.5 to 2 dB over the lower one), and here its two levels differ by 1.0 dB, so memory in the second-order path sets it there. The model's second-order currents are quasi-static, taken from DC sweeps at a fixed collector voltage. It leaves out the nonlinear charges of the junctions and the collector, which carry the 62 GHz products, and the collector voltage's own nonlinearity, which a sweep of Q3 at fast_hot showed to be negligible. Q2's collector-base voltage is -0.18 V at tt and +0.07 V at fast_hot, so its base-collector junction sits near forward bias, and its charge is a likely part. What sets the difference was not found, and it is left to the gain step, where the model is extended. Every corner of the transistor two-tone also clears the -12 dBm row, fast_hot by 3.1 dB.

Three findings came out of building the model:

* The first model formed each device's emitter row from its common-emitter Y-parameters, so that the three terminal currents summed to zero. The substrate is a fourth terminal, and the collector-substrate current then returned through the emitter. The model's S21 ran 1.8 dB high at 36 GHz and S11 was -18.5 dB against -32.9 dB at 31 GHz. Each unit is now driven at all three terminals for its full Y-matrix to ground, and S21 agrees within 0.02 dB at tt.
* ngspice's AC analysis turns the sign of the VBIC thermal node. With self-heating on, the thermal impedance read -11352 K/W at 1 kHz, and a unit's gm fell at low frequency, while a transient of the same unit heats in phase with its current. The thermal impedance is therefore taken from a transient. It is 1800 to 2570 K/W at -76 to -78 degrees a unit at 50 MHz, a pole near 16 ns, about three times the 4.9 ns of the kit's rth times cth.
* The unit held at its junction temperature without self-heating must carry the current of the self-heated unit. Q3 at fast_cold differs by 0.55 %, for a reason not found here, and the bench allows 1 %.

The bench compiles the model with ``iverilog -g2012`` and runs it with ``vvp`` in about 35 s a corner. Icarus Verilog 13 has no unpacked structs and no associative arrays, and its ``case`` on strings inside a function returns wrong matches, so complex numbers are the bits of two reals in one vector, and names are looked up by a loop over arrays of strings.

Two-tone error by term
~~~~~~~~~~~~~~~~~~~~~~

The difference was taken apart on decks far smaller than ``make iip3-transient``, each a few minutes long at one thread, on the schematic cores. The RF-path deck is the two-tone bench with the PTAT core replaced by ideal currents into ``ip1`` and ``ip2`` at its operating point, so both stages and the bias mirror are the kit's devices. It runs 140 ns in 6.5 minutes and is read over 120 to 140 ns, as ``measure/iip3.py`` reads the bench. Each variant below changes every npn13G2 in the deck and in the model's own characterisation alike, so the model is compared with transistors of the same kind. The tones are -40 dBm a tone, in the high-gain mode.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - Devices
     - Corner
     - Transistors
     - Model
     - Model less transistors
   * - Kit
     - tt
     - -7.99 dBm
     - -8.15 dBm
     - -0.16 dB
   * - Kit
     - fast_hot
     - -6.07 dBm
     - -4.87 dBm
     - +1.20 dB
   * - No self-heating
     - tt
     - -7.96 dBm
     - -8.14 dBm
     - -0.18 dB
   * - No self-heating
     - fast_hot
     - -6.16 dBm
     - -4.86 dBm
     - +1.30 dB
   * - ``cje`` and ``cbeo`` at 0
     - fast_hot
     - -6.67 dBm
     - -5.42 dBm
     - +1.25 dB
   * - ``tf`` at 0
     - fast_hot
     - -8.01 dBm
     - -5.76 dBm
     - +2.25 dB
   * - ``cjc`` and ``cbco`` at 0
     - fast_hot
     - -4.65 dBm
     - -5.98 dBm
     - -1.33 dB

"No self-heating" holds every RF unit at its junction rise with ``selft=0`` in the transistors and sets the thermal impedance to 0 in the model. Neither moves by more than 0.1 dB, so the thermal network does not set the difference. The base-emitter depletion charge moves both sides alike. The base-collector charge is the term that the model misses: without it the transistors gain 1.4 dB of IIP3, the model loses 1.1 dB, and the difference turns from +1.2 to -1.3 dB. The diffusion charge moves the transistors by 1.9 dB and the model by 0.9 dB. In the transistors alone, ``cjc`` and ``cbco`` at 0 in Q3 only give -4.59 dBm and in Q2 only -6.65 dBm at fast_hot, so the charge that matters is Q3's. Its base-collector junction is forward biased by 0.04 V there, with the output swing on its collector. The model was not run with one device changed.

Single units show where the model's method breaks. Each deck is one unit at its operating point with its network scaled by the unit count, against the model's Volterra method on the same circuit, with ``selft=0`` unless stated:

* Q2 with a 1.2 kohm source through 1 pF, a 4.8 kohm bias feed, 0.64 nH at the emitter and its collector held, 3 mV at its base: -10.38 dBm from the transient against -10.47 dBm from the model at tt, and -6.20 dBm (-6.09 dBm self-heated) against -6.35 dBm at fast_hot. The common-emitter stage alone is modelled well.
* Q1 as a common-base stage with its base held, a 300 ohm source, Le scaled to one unit and 2.2 kohm at its collector: -4.68 dBm from the transient against -8.68 dBm at tt, and -3.37 against -4.15 dBm at fast_hot. With every junction charge and transit time at 0 the two agree (-7.91 against -7.96 dBm at tt). With ``cje`` at 0 the error falls to 1.1 dB, with the base resistances near 0 to 1.5 dB, and with ``tf`` at 0 it stays at 3.5 dB.

Fitting the collector's Vce dependence as well (a two-variable quintic over 60 mV of Vce) moved the Q1 unit by 0.03 dB. Taking the nonlinear coefficients from the bias derivatives of the Y-matrix at each product's frequency, which holds exactly for a charge at the terminals, moved it the wrong way (-9.19 dBm at tt). The junction charges sit behind the base and emitter resistances, where the terminal Vbe does not control them, so the model needs each device's intrinsic junctions and their charges as nodes of its own. Q1's error in this deck does not show in the whole RF path at tt, where the model agrees within 0.2 dB, so Q1's source and load in the amplifier change it, or other terms cancel it there. This was not run apart. That is not built, and the model's IIP3 is unchanged. The RF-path deck ran at tt and fast_hot only, and it reads within 0.04 dB of the whole two-tone bench at both ("Gain step", "The model").

Noise figure
------------

The source resistor of the noise bench is silent, and ``measure/noise.py`` adds its 290 K noise as F = 1 + inoise^2/(4kT0 50 ohm). ngspice 45 reads a resistor's ``temp`` in ``.noise`` as an offset from TNOM, so the earlier source at ``temp=16.85`` sat at 317 K at every corner, and every noise figure read about 0.15 dB high. A matched 6 dB pad runs through ngspice and the script in the tests, at 290 K (6.02 dB) and at 125 C (7.09 dB).

The plan's target at slow_hot is 6.0 dB, inside the 6.5 dB row, and 4.6 dB at tt. It is not a gate. The release of 2026-12-22 read 6.14 dB at slow_hot, with Q1's six units giving 70 % of the output noise at 31 GHz. Trials in the last review with fewer or more Q1 or Q2 units reached no less than 6.07 dB. The first attempt here, Ic1 a fifth higher (attempt 3 of "Gain yield"), reads 5.78 dB at slow_hot and 4.24 dB at tt in the ``signoff run`` of 2026-12-23, so the target is met. Q1's six units still give 71 % of the output noise at 31 GHz, against 70 % before, but Q1's collector shot noise referred to the input as a voltage, 2kT/gm1, falls as Ic1 rises.

Output match
------------

S22 is not a gate. It is -2.2 to -3.2 dB at its worst in the band over the corners (extracted, the ``signoff run`` below). A series coil at the output (0.1 to 0.4 nH) and other values of Lp2 and Cout were run on the extracted slow_hot netlist. Each one that improved S22 cost S21, so none was kept.

Stability above 80 GHz
----------------------

The transistor two-tone at fast_cold read 3.5 dB under the model, and its spectrum held a tone at 148.15 GHz at -27 dBV, above the two tones. A sweep of the extracted amplifier from 1 to 300 GHz showed \|S22\| above 0 dB from 110 to 152 GHz at fast_cold, up to +8.8 dB at 149 GHz, and K far below 1 there. The stability rows stop at 80 GHz, so no row saw it. The cause is the cascode's base: C_b3 returns through 20 pH, so above its series resonance near 25 GHz Q3's base looks inductive, and a common-base device with an inductive base has a negative output resistance. The same mechanism made the first cascode layout unstable above 65 GHz (attempt 2 above).

With the C_b3 return at 1 pH the amplifier was stable to 300 GHz, which confirms the cause. Resistance in series with C_b3 damps it. At fast_cold 10 ohm left \|S22\| at +0.5 dB, 15 ohm at +0.2 dB, and 22 ohm made K at least 11 from 1 to 300 GHz at every corner. An RC snubber from the output to VCC (25 to 100 ohm with 40 fF) cost 3 to 5 dB of S21 at slow_hot and did not cure it. R_stop is 22 ohm, a 20 um wide rppd drawn between C_b3's bottom plate and the ``gnd_b3`` pin. It took 0.5 dB of S21 at slow_hot, and L_E2 at 0.06 nH wins that back.

``sparam`` now also sweeps from 80 to 300 GHz, and the project's row ``stability_above_80ghz`` holds K at 1 or more there at every corner. In the ``signoff run`` of 2026-12-22 the least K above 80 GHz was 1338 (fast_cold), and in that of 2026-12-23 it is 1321 (fast_cold).

Convergence
-----------

A failed operating point gave 'singular matrix' in some mismatch samples at slow_hot, and the scripts rightly fail on it. Until 2026-12-22 the benches avoided it with 1 Tohm shunts, a gmin of 10 pS, gmin stepping from the start and guesses at every bias node, chosen from a grid by rerunning CI's own decks. With 20 samples at slow_hot, ``dc`` still stopped at sample 17, and ``make breakdown-mismatch`` lost 2 of its 180 runs. The message always named an internal node of one of the mirror's two dummy units.

The cause was the dummies' wiring. Each had all four terminals on ground, so nothing biased it, and a lone npn13G2 with every terminal on ground gives a singular matrix by itself at 125 C, with the kit's message that its temperature limiting received NaN. With the same unit's collector on a node of its own, held at 0 V by a source, the matrix is sound. Each dummy's collector now sits on the collector of the reference beside it (``ip1`` for the left one, ``ip2`` for the right one), with its base and emitter on ground. It stays off, and its Vce is the reference's Vbe, which ``dc`` prints. The schematic carries both dummies, so LVS matches them.

The solver options were then removed one at a time and the benches rerun. Each set below is ``sparam``, ``noise``, ``dc`` and ``startup`` at every corner once, the same four benches at tt and slow_hot with 20 samples at the seeds of CI and at the ``--seed`` values 101 and 202, and ``make breakdown-mismatch``, 739 runs on the final circuit.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Guide
     - Runs stopped
     - Where
   * - Shunts, gmin, gmin stepping, guesses at every node (the guide of 2026-12-22)
     - 0
     -
   * - Gmin stepping, guesses at every node
     - 1
     - ``noise`` at slow_hot, sample 19 ('timestep too small' in the operating point)
   * - Guesses at every node, each set from the supply where it follows it
     - 1
     - ``noise`` at fast_hot
   * - The fixed guesses at every node alone
     - 1
     - ``noise`` at fast_cold
   * - No guide
     - 4
     - ``sparam`` at slow_hot without mismatch, in each of the four signoff runs
   * - A guess at the PTAT core alone
     - 3
     - ``sparam`` and ``startup`` in two slow_hot samples
   * - Gmin stepping and a guess at the PTAT core (kept)
     - 0
     -

The kept guide, ``benches/operating_point.inc``, starts the operating point in gmin stepping and guesses the PTAT core's live state (nb, pg from the supply, eb). The same guide then ran the four benches at tt and slow_hot with 20 samples at the ``--seed`` values 303 and 404, at every corner once, and ``make breakdown-mismatch`` again: none of those runs stopped either, so 1087 runs in all. The ``model`` bench's unheated unit decks and its bias-network deck take the same options line, and its five corners ran clean in the ``signoff run`` of 2026-12-23. Its self-heated unit deck no longer does (see "Design failures"). Gmin stepping stays because the runs above show that a plain first Newton step still stops: in two slow_hot samples with the kept guess, and in ``noise`` at fast_cold or fast_hot with the fuller guesses.

Crossings
---------

``make crossings`` runs every bench once at six crossings that the specification's ranges allow, on the extracted cores. The PTAT core's own configuration holds its output ratio at the five corners, and ``startup``, ``dc`` and ``powerdown`` cover it in the amplifier.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Crossing
     - S21 min
     - S11 max
     - NF
     - Start-up error
     - Vce max
     - Mirror 2 error
   * - ss, wcs, 1.6 V, -40 C
     - 13.7 dB
     - -19.7 dB
     - 4.05 dB
     - 0.62 %
     - 1.09 V
     - -1.3 %
   * - ff, bcs, 1.4 V, 125 C
     - 14.4 dB
     - -15.1 dB
     - 4.54 dB
     - 0.12 %
     - 0.77 V
     - -2.0 %
   * - ss devices, bcs passives, 1.4 V, 125 C
     - 12.2 dB
     - -17.0 dB
     - 5.54 dB
     - 0.31 %
     - 0.81 V
     - -3.1 %
   * - ss devices, bcs passives, 1.4 V, -40 C
     - 13.4 dB
     - -17.8 dB
     - 3.91 dB
     - 0.21 %
     - 0.93 V
     - -3.7 %
   * - ff devices, wcs passives, 1.6 V, -40 C
     - 15.3 dB
     - -20.8 dB
     - 3.29 dB
     - 0.73 %
     - 1.09 V
     - -1.0 %
   * - ff devices, wcs passives, 1.6 V, 125 C
     - 14.9 dB
     - -17.8 dB
     - 4.65 dB
     - 0.14 %
     - 0.91 V
     - 0.8 %

On commit c03c26b the gain step at 31 GHz at the crossing of ff, bcs, 1.4 V and 125 C is 7.94 dB, under the project's 8 dB row, which the five corners hold (8.50 dB at fast_hot). It is listed in ``signoff/pending`` and not mended.

``powerdown`` runs at each crossing's own supply, so the 1.4 V crossings give its figures at 1.4 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Crossing
     - Vce max with ``en`` low
     - Thin-oxide max
     - Wake-up error at 500 ns
   * - ss, wcs, 1.6 V, -40 C
     - 1.08 V
     - 0.97 V
     - 0.27 %
   * - ff, bcs, 1.4 V, 125 C
     - 0.83 V
     - 0.85 V
     - 0.02 %
   * - ss devices, bcs passives, 1.4 V, 125 C
     - 0.77 V
     - 0.99 V
     - 0.16 %
   * - ss devices, bcs passives, 1.4 V, -40 C
     - 0.99 V
     - 0.87 V
     - 0.05 %
   * - ff devices, wcs passives, 1.6 V, -40 C
     - 1.06 V
     - 1.06 V
     - 0.28 %
   * - ff devices, wcs passives, 1.6 V, 125 C
     - 1.02 V
     - 1.00 V
     - 0.03 %

The tables come from ``make crossings`` of 2026-12-23, with all four cores drawn and the power-down hardware in place. The supply current with ``en`` low is 1.8 to 2.0 uA at every crossing. K stays above 12 from 1 to 80 GHz and above 1500 from 80 to 300 GHz, and delta under 0.68, at every crossing. Every row holds at each crossing, so none became a row of its own. Q2's mirror ratio error reaches -3.7 % with slow devices and fast passives, beyond the plan's 3 %, because Q2's collector-base junction is forward biased by about 0.39 V there while its references sit at one Vbe. The gain row still has 3.4 dB of room at that crossing, so this is recorded and not mended.

Q2's collector-base junction is forward biased at every corner (-0.18 V at tt and -0.38 V at slow_cold on the schematic), because Q2's collector sits one Vbe below VCC. This is the plan's stack and is within the soft region of the HBT. ``dc`` prints ``vcb_q2_v`` at every corner.

Power-down
----------

``en`` drives three thick-oxide inverters in the PTAT core, each from VCC. ``hdr`` gates the core's header and is pulled up hard but pulled down through R_RAMP, so the header opens at once and closes slowly. ``clamp`` gates the clamps and is pulled up weakly but pulled down hard, so the clamps engage late and let go at once. ``enb`` is a plain inverter for R_b3's header, the hold's lower switch and the reset of the mirror's ready flag. The divider's header in ``cb_core`` takes ``enb1``, the ready flag (see "Wake-up stress").

With ``en`` low:

* The 400 um header opens the switched rail ``vsw``, which carries the sources and wells of every PMOS of the core, C_H and R_SU. With R_SU on that rail the start-up's path is open, and no current runs in it.
* Weak 1 um clamps hold ``vsw`` (gated from ``hdr``), nb, ``ip1`` and ``ip2`` at ground. Each clamp is far weaker than the core that it holds, so a live core overrides it during either transition, and no thin-oxide drain is pulled down while its source is still at VCC.
* The 1000 um header of ``cb_core`` opens R_drop at VCC, so Q1's collector falls to ground with its emitter. At a wake-up it closes only once the mirror's ready flag reports ``vb1`` settled.
* The 20 um header of ``cascode_core`` opens R_b3, and Q2's base follows ``ip2`` to ground through R_S2 and R_iso2. Eleven equal rppd bars behind two thick-oxide switches hold Q3's base at 8/11 of VCC, 1.16 V at 1.6 V, for 4.8 uA, and C_vb from VCC carries it along a supply ramp.
* C_B1 and C_B2 discharge through the clamps, so every wake-up starts with the filters empty, which is the worst case.

The supply current with ``en`` low is 4.22 to 5.36 uA at 1.6 V and 3.66 uA at slow_hot on its own 1.4 V, almost all of it in the hold's bars (4.8 uA at 1.6 V with 0.33 Mohm). 1 us after ``en`` falls it is at most 5.34 uA. The largest HBT Vce with ``en`` low is 1.03 V (Q3, slow process, 1.6 V, -40 C), the largest over the whole run, the supply ramp, the wake-up and the power-down included, is 1.15 V (Q2 at the power-down, fast process, 1.6 V, 125 C, and Q3 at the end of the ramp at -40 C), and the largest thin-oxide voltage over the run at 1.6 V is 1.14 V (M_SW from gate to drain, fast_cold). All four come from ``powerdown`` in ``signoff sim signoff/truka.toml sparam noise dc model startup powerdown`` of 2026-12-24 on commit c03c26b, extracted.

The thin-oxide row takes gate-source, gate-drain and drain-source voltages. Every thin-oxide PMOS has its body on its source (``vsw``) and every thin-oxide NMOS on ground, its source, so the body pairs are the source pairs and are covered too. The thick-oxide devices are not measured by a row. Their terminals lie between the core's nodes and the supply, and over every ``powerdown`` run of the ``signoff run`` of 2026-12-23 the PTAT core's saved nets stay between -0.28 and 1.59 V, so no thick-oxide pair exceeds about 1.9 V against its 3.3 V rating.

Two nets dip below ground in the transitions, which the rows do not judge. At power-down pg follows the collapsing rail through C_H and the PMOS gates and reaches -0.28 V (slow_cold, 120 to 160 ns after ``en`` falls) before the QB collectors and M_S1 pull it back, which forward-biases their collector and drain junctions to the substrate by that much. At wake-up ``vsw`` dips to -0.11 V through C_RAMP before the header conducts. Both stay under the 0.4 V at which these junctions conduct noticeably, and neither is mended in this release.

The mode hardware costs 0.12 dB of S21 at slow_hot (11.88 dB, against 12.00 dB in the release before), within the 0.2 dB budget, and the noise figure at slow_hot is 5.78 dB, as before. The divider header's 10 ohm was taken out of R_drop at tt, and it grows to about 14 ohm at slow_hot (a trial of the device alone). Q1's collector-base voltage at 1.4 V and 125 C is 0.067 V at its worst (fast_hot), 13 mV less than in the release before, with the header in place and the PTAT core drawn. Which of the two moved it was not run apart. The gain's mean less three sigma at slow_hot is 10.47 dB. The supply power at tt is 8.19 mW.

Wake-up
~~~~~~~

The wake-up at slow_cold (1.4 V, -40 C), extracted, runs as follows, counted from ``en`` rising:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Time
     - Plan's estimate
   * - Header: ``vsw`` at 10, 50 and 90 % of VCC
     - 34, 57 and 102 ns
     - a few nanoseconds
   * - Core: the PTAT current within 2 %
     - 107 ns
     - about 170 ns from release
   * - Mirrors: ``ip1`` and ``ip2`` within 2 %
     - 193 and 242 ns
     -
   * - Filters: Ic1 and Ic2 within 2 %
     - 227 and 281 ns
     - about 70 ns to charge C_B1
   * - Divider header closes (Vce1 past 0.5 V)
     - 229 ns
     -

The times come from ``powerdown`` in the run of 2026-12-24 on commit c03c26b. The last excursion past 2 % of ``ip2`` and Ic2 comes when the divider's header closes and its current step pulls the supply through the 0.2 nH feed. The wake-up row, the largest error of Ic1, Ic2 and the PTAT current 500 ns after ``en`` rises, is 0.51 % at its worst (slow_hot) and 0.04 % at slow_cold. The plan's aim of 200 ns is not met: at 200 ns the largest error is 101 % at slow_cold, where the header has not yet closed, 35 % at slow_hot, and under 5 % only at tt and fast_hot.

The ramp of ``vsw`` is deliberate. A header that closes in a few nanoseconds puts the whole supply on thin-oxide drains that are still at ground: MO1's and MO2's outputs wait for C_B1 and C_B2, and MA's drain for nb. The Miller capacitor C_RAMP from ``vsw`` to ``hdr`` and R_RAMP set the slew, so the core starts on a ramp of about 70 ns, much as it does on a supply ramp. The 200 ns aim would need a faster ramp, which the thin-oxide row does not allow with the filters empty, and precharged filters.

The plan asked for C_B1 and C_B2 held charged or precharged. Neither is built, and this is the case against it. A hold that keeps a base at one Vbe keeps Q1 and Q2 conducting. A series switch that isolates the capacitor needs a gate drive above one Vbe, which a thick-oxide device does not get from a 1.4 V supply, and a thin-oxide one would see the supply from gate to drain with the filter discharged. A precharge into ``ip1`` or ``ip2`` while ``vsw`` is still at ground forward-biases MO1's and MO2's drains into their well. The 500 ns row holds by a factor of four at every corner without it.

The plan also asked for pg's pole under about 20 ns. It is unchanged. C_N was halved to 0.5 pF instead, because nb's charge from MA set most of the core's time to 2 %: with 1.0 pF the core was 12 % low 200 ns after a wake-up at slow_cold, against 1.7 % with 0.5 pF. A 1 uA, 20 ns current kick into nb settles without overshoot with either value at tt, slow_cold, fast_cold and fast_hot, so the loop stays overdamped (a trial deck of the PTAT core alone on the schematic, its outputs into 4 and 1 kohm).

These attempts were run on the schematic with ``powerdown`` at the five corners and at 1.6 V. The wake-up error is at each corner's own supply.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Header drive
     - Wake-up error at 500 ns
     - Largest thin-oxide voltage
     - Start-up error
   * - Long 0.5/4 um NMOS pulling ``hdr`` down, C_N 1 pF
     - 4.4 % (slow_hot)
     - 1.24 V (MO1, fast_hot)
     -
   * - 30 kohm R_RAMP alone: ``vsw`` rises in 5 ns
     - not run
     - 1.57 V (MO1, slow_hot)
     -
   * - 60 kohm and C_RAMP 0.33 pF
     - 4.4 % (slow_cold)
     - 1.16 V (M_SR, fast_hot)
     -
   * - 40 kohm, the rail's clamp gated from ``hdr``
     - 1.9 % (slow_cold)
     - 1.24 V (MA, slow_hot)
     -
   * - 60 kohm, M_S1 6 um, M_SR and M_SN doubled
     - 3.4 % (slow_cold)
     - 1.05 V
     -
   * - 30 kohm, ``hdr``'s pull-down 10 um wide
     - 0.7 % (slow_hot)
     - 1.22 V (slow_hot)
     - 1.2 % (slow_cold)
   * - 40 kohm
     - 1.0 % (slow_cold)
     - 1.14 V (MA, slow_hot)
     - 1.6 % (slow_cold)
   * - 40 kohm, C_N 0.5 pF (kept)
     - 0.3 % (slow_hot)
     - 1.07 V (MO1, slow_hot)
     - 0.28 % (tt)

The start-up bench still ramps the supply with ``en`` following it through 1 kohm. Until ``hdr``'s pull-down was widened, the header lagged the ramp, because at a supply under 0.8 V the pull-down and the header's own gate capacitance left ``hdr`` 0.2 to 0.3 V up, and the error at 1.2 us grew from 0.24 % to 1.9 % at slow_cold. With the pull-down at 10 um and C_N halved it is 0.41 % at its worst (tt) in the ``signoff run`` of 2026-12-23.

The start-up device M_S1 gets its gate from su, which R_SU would lift to VCC within about 4 ns of a wake-up at full supply, long before the release. Q_SU, one npn13G2 unit as a diode, holds su at one Vbe. M_S1 went from 2 to 6 um for a fast start with that smaller drive, and M_SR and M_SN were doubled, which keeps M_SR's gate under 1.2 V when the stronger start-up pulls pg down.

Q3's base hold
~~~~~~~~~~~~~~

The hold was first a stack of MOS diodes, because a resistive divider under 1 uA needs megaohms of rppd. A thick-oxide PMOS diode above two NMOS diodes put Q3's base at 0.86 V at fast_cold and 1.6 V, and Q3 at 1.24 V. Three NMOS diodes sat at 0.74 to 0.91 V, lower still, from the body effect of the upper ones. A wide PMOS over three long NMOS diodes reached 1.00 V at slow_cold but 1.40 V at fast_hot, where Q2 then saw 1.19 V. Every such stack sets its level by subthreshold currents, which move by decades over the corners. Equal rppd bars hold a ratio of VCC at every corner. Thirteen bars of 62 kohm at 9/13 of VCC came first, for 2 uA at 1.6 V. They followed a supply ramp too slowly (see "Wake-up stress"), and eleven bars of 30 kohm (0.5 by 58 um), three above Q3's base and eight below, now hold 8/11 of VCC for 4.8 uA. They are drawn as one array with a dummy at each end. Vce2 = 0.73 VCC - Vbe3 and Vce3 = 0.27 VCC + Vbe3 then stay under 1.2 V at 1.6 V for any Vbe3 from 0 to 0.76 V, and at -40 C, where leakage holds Vbe3 near 0.6 V with ``en`` low, Q3 has more room than at 9/13.

Wake-up stress
~~~~~~~~~~~~~~

``powerdown`` first judged Vce only at two instants with ``en`` low. Once it took every HBT's greatest Vce over the whole run, the row ``wake_breakdown`` read 1.30 to 1.35 V at 1.6 V at every corner, at -40 and 125 C, on the extracted cores of commit 6c03bd7. Three causes stood behind it:

* Q1 reached 1.29 V from about 5 ns to 70 to 150 ns after ``en`` rose. The divider's header closed from ``enb`` within nanoseconds, but Ic1 flowed only once the PTAT core's rail had ramped and C_B1 had charged, so Q1's collector sat at 0.8 VCC with its emitter at ground. Vce1 falls under 1.2 V only once Ic1 passes about 0.21 mA.
* Q2 reached 1.31 V about 40 ns after ``en`` rose. R_b3's header lifted Q3's base to VCC in a few nanoseconds while Q2 was still off, and Q2's collector floated up to a leakage Vbe under it.
* Q3 reached 1.35 V at the end of the 1 us supply ramp with ``en`` low. The 62 kohm bars with C_b3 lagged the ramp by 0.36 V, and at -40 C Q2's leakage holds Vbe3 near 0.6 V.

The fixes act at each cause:

* The mirror gets a ready flag, ``enb1``, which drives the divider's header. A thick-oxide comparator takes ``vb1`` against ``ip1``, the mirror's own input, so it needs no reference of its own. One 3 um finger on ``ip1`` against eight on ``vb1`` sets an offset of 30 to 40 mV, so it trips while ``vb1`` is still settling and still trips at the 0.2 to 3 mV that ``vb1`` finally sits under ``ip1``. R_D, 41 kohm in the output's pull-down, and the header's gate, about 2 pF from its area, delay the header by another 50 to 85 ns, in which ``vb1`` covers those 30 to 40 mV. ``enb`` resets the flag at once, so the header opens before Ic1 stops at a power-down, and a weak PMOS latches it, so a later dip of ``vb1`` against ``ip1`` does not open the header again.
* A 0.3/4 um thick-oxide NMOS on Q2's collector, gated by ``en``, draws 2 to 7 uA through Q3 while Q2 waits for its bias, so Q2's collector sits one Vbe under Q3's base.
* The hold is faster (30 kohm bars), and C_vb, 4.1 pF through R_vb from VCC, carries Q3's base along a ramp. C_vb also slows the base's fall at a power-down, where Q2's collector floats up behind it once Ic2 stops, so its size sets Q3 at the end of a ramp at -40 C against Q2 at a power-down at 125 C. With 2 pF Q3 reached 1.19 V at slow_cold, extracted, and with 4.1 pF both stay at 1.15 V. C_vb's bottom plate sits on VCC and R_vb on the base's side, because the plate's 35 fF to the substrate, hung on Q3's base past R_stop, cost 0.11 dB of S21 at slow_hot.

These attempts ran on the schematic in trial decks of the wake-up at 1.6 V and were not kept:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Attempt
     - Result
   * - Comparator of ``vb1`` against ``ip1`` with equal sides
     - Never tripped, because ``vb1`` settles 0.2 to 3 mV under ``ip1``
   * - R_b3's header and the hold on the same ready flag as the divider
     - Q3's base current through the hold pulled its base down while Q2 ran, and Q3 reached 1.44 to 1.55 V
   * - Sides in the ratio 1.5, and a capacitor on the comparator's output for the delay
     - Tripped within 2 to 9 mV of the settled value, too close for mismatch, and the slewed capacitor held the header back 100 to 300 ns
   * - The hold at 13 bars of 62 kohm with 4.7 pF from VCC, fully compensated
     - Followed the ramp, but Q2 reached 1.22 V at a power-down at fast_hot
   * - The hold at half the resistance, no capacitor
     - Q3 still reached 1.33 to 1.35 V at the end of the ramp at -40 C
   * - The bleeder as a 1 um switch into a 100 kohm bar
     - The bar's body leaked onto Q2's collector in power-down, and Q3 reached 1.39 V at fast_cold. With ``en`` closing the switch before R_b3's header lifted the base, Q3 also touched 1.2 V at the wake-up at -40 C.

With the fixes, ``wake_breakdown`` reads 1.15 V at its worst, and every other row holds where it held before, in the run of 2026-12-24 on commit c03c26b. The divider's header now closes 110 to 230 ns after ``en`` rises, so the 200 ns aim of the wake-up is further off (see "Wake-up"), and the hold's current raises the off current from about 2 to about 5 uA. The ready flag's pair draws mismatch in the 20 samples at tt and at slow_hot of ``sparam`` in that run, and every sample keeps its gain, which it could not with the header open, so the flag trips at DC in each of them. Its timing under mismatch has not been run: ``make breakdown-mismatch`` was not run on this circuit.

Gain step
---------

``gain_low`` high closes a shunt from Q1's collector to ground, so the gain falls ahead of Q2 while the input match holds, because a common-base stage's input resistance hardly depends on its load. The shunt is C_BLK (0.2 pF) in series with M_SW, a 12 um thin-oxide NMOS of two 6 um fingers, whose source returns to the core's ground.

The switch's channel sits behind C_BLK, so its gate drive does not depend on Q1's collector voltage. The gate level is 5/7 of VCC from seven equal rppd bars on the divider header's output (1.00 V at 1.4 V, 1.14 V at 1.6 V). It keeps the thin oxide under 1.2 V, and it falls to ground in power-down with the header, so ``gain_low`` has no effect while ``en`` is low. Two thick-oxide inverters take ``gain_low``: I makes ``glb`` from VCC, and D drives the gate from the gate level. While the switch is off, M_B, a 2 um thick-oxide PMOS gated by ``gain_low``, holds its drain at 4/7 of VCC, where the reverse-biased drain junction takes about 0.1 dB less gain than a drain at ground. When ``gain_low`` rises, M_B lets go and the switch pulls its own channel to ground.

Figures of the final circuit come from ``signoff sim signoff/truka.toml sparam noise dc model startup powerdown`` at the five corners with 20 mismatch samples, run on 2026-12-23 on the sources of commit 7ba50b2, all four cores extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at 31 GHz
     - S21 at 31 GHz, low gain
     - S11, low gain
     - NF, low gain
     - IIP3, low gain (model)
     - S21, least, high gain
   * - tt
     - 9.79 dB
     - 6.56 dB
     - -26.3 dB
     - 10.26 dB
     - -5.81 dBm
     - 13.23 dB
   * - slow_cold
     - 9.97 dB
     - 5.29 dB
     - -25.1 dB
     - 9.54 dB
     - -8.65 dBm
     - 12.48 dB
   * - slow_hot
     - 9.50 dB
     - 4.43 dB
     - -25.0 dB
     - 11.28 dB
     - -3.72 dBm
     - 11.20 dB
   * - fast_hot
     - 8.50 dB
     - 9.17 dB
     - -18.6 dB
     - 10.01 dB
     - -2.30 dBm
     - 14.26 dB
   * - fast_cold
     - 9.20 dB
     - 9.00 dB
     - -21.2 dB
     - 9.00 dB
     - -7.51 dBm
     - 14.55 dB

K in the low-gain mode is at least 445 and delta at most 0.78 from 1 to 300 GHz. The step's drain and gate add about 10 fF at Q1's collector, and the high-gain mode pays for it. Before the step S21 at slow_hot was 11.88 dB and the noise figure there 5.78 dB. With the step and the old coils S21 fell to 9.3 dB. After the retune below it is 11.20 dB, and the noise figure 6.15 dB, so the plan's budget of 0.2 dB of S21 and 0.1 dB of noise figure is not met. The gain's mean less three sigma at slow_hot is 10.17 dB, which meets the project's 10 dB row, and the worst of the 20 samples is 10.54 dB.

Sizing
~~~~~~

Q1's collector is a peaked node of about 370 ohm at 36 GHz at slow_hot. 20 kohm across it costs 0.16 dB, and 4 fF of capacitance costs 2 dB at 36 GHz unless the coils are retuned. A step of 8 to 12 dB needs about 100 to 160 ohm of shunt there, and the switch's off capacitance is then the price in the high-gain mode. Ron x Coff was taken from the devices alone at 31 GHz. sg13_lv_nmos at L = 0.13 um with two fingers sharing one drain gave the least, 0.34 ps at tt with 1 V of drive, against 0.45 ps for one finger. A floating gate puts C_gd in series with C_gs (5.1 fF against 7.1 fF for 10 um with the gate grounded), and a reverse-biased drain takes another fifth off. sg13_hv_nmos gave 0.8 to 1.2 ps.

Attempts on the high-gain cost, each run on the sign-off's own decks of the extracted cores with the step's elements added or drawn:

1. Gate at the drop node, drain biased through a 104 kohm rppd resistor in two bars, a 20 kohm bar at the gate, Ls 0.90 nH. With ideal elements at Q1's collector a 14 um switch gave steps of 8.8 dB at slow_hot and 10.8 dB at fast_cold and cost 0.01 dB of S21, but 0.16 dB of noise figure. Drawn, the high-gain S21 at slow_hot fell to 7.5 dB at 36 GHz. The kit's rppd model puts each bar's body capacitance at its ends, about 5 fF at the drain. A compression sweep of the same circuit also showed the gain of the low-gain mode rising 2.65 dB before it compressed, because a strong input raises Q1's average current and pulls the drop node, and the gate with it, from 0.92 to 0.70 V.
2. Gate level from the divider, drain held by M_B, no gate resistor, 12 um. S21 at slow_hot came back to 8.6 dB, and a retune of Lp1 and Ls reached 11.0 dB. The extraction then showed 6.9 fF from the drain to ground, most of it the switch's own drain strip beside its grounded source strips and the metal of the route, besides 2.3 fF of C_BLK's bottom plate.
3. The drain strip lost its Metal2 over the sources and the route moved to Metal5, which brought the drain's coupling to ground to 4.9 fF. S21 at slow_hot was 9.3 dB before a retune. The best retune of Lp1 and Ls alone gave 11.2 dB, but it lowers the collector's impedance and with it the step, to 7.5 dB at fast_hot. Ls at 0.80 nH and Lp2 at 0.33 nH give 10.83 dB at slow_hot with a step of 8.04 dB at fast_hot.

4. The retune of the whole chain, with the step hardware fixed. Attempt 3 shipped in commit fd30475 with S21 at 10.83 dB at slow_hot and a mean less three sigma of 9.90 dB, under the 10 dB row. The sign-off's own decks of the extracted cores were rerun with Lp1, Ls, Lp2, Cc, Cout, R1, Le and L_E2 changed, by a coordinate search that kept the step at 8.4 dB or more at every corner and S11 at -14 dB or less. With the coils and capacitors alone the best figure at slow_hot was 10.84 dB with a step of 8.6 dB, no better than attempt 3, so these elements only trade the step for S21. Lp1 at 1.35 nH, Ls at 0.85 nH, Lp2 at 0.31 nH and Cout at 56 fF give 11.01 dB with a step of 8.42 dB or more. Le at 0.9 nH looked 0.1 dB better, but only because the trial kept RE1 at the old Le's DC resistance, which runs Q1 about 7 % hot by calculation. With RE1 moved by the mirror rule, Le at 1.2 nH reads 0.05 dB better, so Le stays. The last lever is L_E2: 0.05 nH gave 10.31 dB of mean less three sigma, but the model's IIP3 at slow_cold fell to -11.11 dBm, against -10.56 dBm in the run with L_E2 at 0.06 nH (and Le at 0.9 nH with RE1 moved). L_E2 at 0.055 nH gives 11.20 dB at slow_hot, a mean less three sigma of 10.17 dB, a step of 8.50 to 9.97 dB and a model IIP3 of -10.91 dBm at slow_cold (``signoff sim`` of 2026-12-23 on commit 7ba50b2).

Trials of a smaller C_BLK (0.15 pF) with a 10 um switch gained 0.1 dB at slow_hot but lost 4 dB of step, and a 14 or 16 um switch gains step but no S21. The retune's search modelled a switch of 10 to 15 um and a C_BLK of 0.15 to 0.38 pF by scaling the extracted devices and C_BLK's bottom plate, and every case lay on the same line, about 0.3 dB of S21 at slow_hot for 0.9 dB of step. What remains is the switch's own off capacitance and C_BLK's bottom plate. A 10 dB step from a shunt on this node needs them. The ways left are a collector node with more bandwidth (the flat-band retune of Lp1, Ls and Cc) or a step at a node of lower impedance with a larger switch.

While the switch is off at a wake-up at 1.6 V, Q1's collector overshoots and carries the drain with it through C_BLK. With M_B at the gate level the drain reached 1.23 V over the switch's source at slow_hot. M_B now takes the tap at 4/7 of VCC and is 2 um wide, so it clamps the overshoot, and the largest thin-oxide voltage is the switch's gate level, 1.16 V at fast_cold (``powerdown`` on the schematic cores, 2026-12-23).

Oxide stress under a strong input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``thin_oxide`` row takes the voltages through ramps and mode changes with no input. A one-tone transient at 31 GHz on the schematic cores at fast_cold and 1.6 V (3 ns from a live start, every terminal pair of every MOS of the two RF cores, run on 2026-12-23 on the circuits of commit 39b9b17, outside the project's benches) shows that a strong input carries the gain switch over 1.2 V. Q1's collector swings the off switch's drain through C_BLK, and in the low-gain mode the on switch's drain swings under ground while its gate sits at 1.14 V.

.. list-table::
   :header-rows: 1

   * - Input, available
     - M_SW, high gain
     - M_SW, low gain
     - Largest thick-oxide pair
   * - -20 dBm
     - 1.00 V (drain-source)
     -
     -
   * - -15 dBm
     - 1.07 V (drain-source)
     -
     -
   * - -10 dBm
     - 1.21 V (drain-source)
     - 1.20 V (gate-drain)
     -
   * - -5 dBm
     -
     - 1.25 V (gate-drain)
     -
   * - 0 dBm
     - 2.57 V (drain-source)
     - 1.34 V (gate-drain)
     - 2.18 V (M_B)
   * - +5 dBm
     - 3.12 V (drain-source)
     - 1.46 V (gate-source)
     - 2.56 V (M_B)

The compression points are -16.1 and -7.3 dBm at tt, so the switch holds 1.2 V up to about 6 dB past compression in the high-gain mode but not at the low-gain mode's compression point. Every thick-oxide device stays under 3.3 V up to +5 dBm. No bench gates the thin-oxide voltage under a signal yet, and the item stands in ``signoff/pending``. The ways to it are a drain bias that centres the swing, a stack of two switches, or a switch in an isolated well.

IIP3 in the low-gain mode
~~~~~~~~~~~~~~~~~~~~~~~~~

The plan put the IIP3 of the low-gain mode at about -5.2 dBm at fast_cold, by cascade from Q1's own IIP3 and a step ahead of Q2. The model reads -8.65 dBm at slow_cold and -7.51 dBm at fast_cold after the retune (-8.55 and -7.36 dBm before it), and the row stands in ``signoff/pending``. The model's devices were made linear one at a time on the parameters of the schematic run at slow_cold: with Q1 linear the low-gain IIP3 is -0.6 dBm, with Q2 linear -7.6 dBm, with Q3 linear -7.0 dBm. Q1 alone, with its second-order terms, gives -2.4 dBm, and its third-order terms alone with the other devices linear give -7.8 dBm, so Q1's own products partly cancel, and the cancellation does not survive the other devices' second-order terms. The step lowers the signal at Q2's base but not these products: on the schematic cores at slow_cold, switches of 18 and 24 um (steps of 10.7 and 12.4 dB) gave -8.66 and -8.74 dBm, against -8.60 dBm with 12 um. The high-gain mode at slow_cold reads -10.75 dBm, and with Q1 linear -7.5 dBm, so Q1 already sets half of the products there. Whether the transistors agree is open: ``make iip3-transient GAIN_MODE=1`` was not run in this release.

The model
~~~~~~~~~

The model takes the step from a simulation of its elements alone at the amplifier's operating point, in both states, from Q1's collector to ground at every frequency of the model (``model/passives.py``, ``step.sp``). The step's nets are its labelled nets and every net that its devices reach through nets that the model does not carry, so the divider's unlabelled taps join it and wiring that floats does not. The model then runs once for each mode. Its S21 lies within 0.18 dB of the transistors at 31 GHz in the high-gain mode and within 0.12 dB in the low-gain mode at every corner (``signoff sim`` of 2026-12-23 on commit 7ba50b2, extracted). ``model/characterise.py`` was split by what it simulates, into ``netlist.py``, ``amplifier.py``, ``devices.py`` and ``passives.py``, and a run at tt gave the same figures before and after the split.

Finding 30 is the model's IIP3 against the transistor two-tone. ``make iip3-transient`` takes several hours a corner on the extracted cores, so the check on this circuit ran on the schematic cores, where the model was run as well: ``signoff sim benches/iip3_transient.toml iip3 --schematic`` at the five corners with ``gain_mode=0`` and at tt, slow_cold and fast_cold with ``gain_mode=1``, and ``signoff sim signoff/truka.toml model --schematic`` at the five corners, all on 2026-12-23 on the circuits of commit 7ba50b2. The two-tone did not run on the extracted cores in this release.

In the high-gain mode:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Model
     - Transistors, -40 dBm
     - Model less transistors
     - Transistors, -30 dBm
     - Model less transistors
   * - tt
     - -8.15 dBm
     - -8.02 dBm
     - -0.13 dB
     - -7.97 dBm
     - -0.18 dB
   * - slow_cold
     - -10.72 dBm
     - -10.45 dBm
     - -0.27 dB
     - -10.30 dBm
     - -0.42 dB
   * - slow_hot
     - -5.69 dBm
     - -6.29 dBm
     - +0.60 dB
     - -6.34 dBm
     - +0.65 dB
   * - fast_hot
     - -4.87 dBm
     - -6.11 dBm
     - +1.24 dB
     - -7.17 dBm
     - +2.30 dB
   * - fast_cold
     - -10.42 dBm
     - -10.33 dBm
     - -0.09 dB
     - -10.18 dBm
     - -0.24 dB

In the low-gain mode:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Model
     - Transistors, -40 dBm
     - Model less transistors
     - Transistors, -30 dBm
     - Model less transistors
   * - tt
     - -5.67 dBm
     - -4.58 dBm
     - -1.09 dB
     - -4.41 dBm
     - -1.26 dB
   * - slow_cold
     - -8.61 dBm
     - -7.81 dBm
     - -0.80 dB
     - -7.54 dBm
     - -1.07 dB
   * - fast_cold
     - -7.09 dBm
     - -6.40 dBm
     - -0.69 dB
     - no figure
     - 

At -40 dBm the model lies within 1.5 dB of the transistors at every corner in both modes, 1.24 dB over them at fast_hot at most. At -30 dBm fast_hot differs by 2.30 dB, because the transistors' two levels differ by 1.06 dB there, while they agree within 0.17 dB at the other corners. The transistors' products at fast_hot grow faster than the third power of the drive, which a third-order Volterra series cannot follow. The term that the model misses is Q3's base-collector charge ("Two-tone error by term" above), which needs each device's intrinsic junctions as nodes of the model. That is not built, and the item stays in ``signoff/pending``. On the extracted cores of the margin release the model read 4.0 dB over the transistors at fast_hot, against 1.24 dB here on the schematic, and which of the extraction and the retune moved it was not run apart. In the low-gain mode the model reads 0.7 to 1.3 dB under the transistors, so the row judged on it errs on the safe side, and the transistors miss the -6 dBm row as well (-7.81 dBm at slow_cold and -6.40 dBm at fast_cold at -40 dBm). The -30 dBm level of the low-gain mode at fast_cold stopped at 11 fs with "timestep too small" at ``vcc``, in a second run with ``reset`` before that level as well, and it gave no figure. Its -40 dBm figure was read from ``iip3_low.txt`` with the functions of ``measure/iip3.py``.

Compression
~~~~~~~~~~~

``make p1db`` steps a one-tone transient at 31 GHz through the input power in both modes. It ran as ``signoff sim benches/p1db.toml p1db --schematic`` at tt and slow_cold on 2026-12-23 on the circuits of commit 7ba50b2:

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB, high gain
     - Gain, high gain
     - P1dB, low gain
     - Gain, low gain
   * - tt
     - -16.1 dBm
     - 15.6 dB
     - -7.3 dBm
     - 8.1 dB
   * - slow_cold
     - -18.5 dBm
     - 14.4 dB
     - -9.1 dBm
     - 7.3 dB

The low-gain mode compresses 9 dB later than the high-gain mode and no longer expands, because the gate level comes from the divider on VCC. ngspice warned "lower limit -1 should be 0" in both runs, and signoff counted them as failed. One tran held 1023 rows rather than 1024, so the earlier of the two windows that the drift check compares slipped by one point. At slow_cold this made the low-gain point at -12 dBm read a drift of 0.024 dB against the script's 0.02 dB, while its neighbours read 0.004 and 0.005 dB, so ``measure/p1db.py`` refused that mode. Its figure above was read with the same functions and the drift bound at 0.05 dB. The tt figures came from the script as it stands. The bench now runs two steps past its windows, and the known-cubic test passes with it. The sweep was not run again.

Layout
------

Each of the four cores is one Magic Tcl script under ``layout/``, and ``make layout`` writes the GDS under ``build/gds`` and a LEF abstract of each core under ``build/lef`` (Magic's ``lef write -hide``: the cell's size, every pin on its own metal, and obstructions over the rest). The HBTs are the kit's npn13G2 cell, and the rppd, rsil, cap_cmim and MOS devices come from Magic's generators. ``layout/add_extblock.py`` adds the EXTBlock layer over each rppd body, which Magic leaves out and without which LVS sees no resistor. Q1's six units and Q2's eight units each sit side by side on one emitter strap, and each Q3 unit sits straight above its Q2 unit. The mirror's four reference units sit in one row with a dummy at both ends (D QR1a QR1b QR2a QR2b D). Each dummy's base and emitter go to a ground spine beside it and its collector up to the ``ip1`` or ``ip2`` bus above it. The coil and RF pins are on TopMetal2 at the core edges.

The PTAT core's ΔVbe pair is an 11 by 10 array of npn13G2 units: the 8 QA units sit in two mirror-image quads inside the 9 by 8 centre, among the 64 QB units, so both share the array's centroid, and the 38 units of the outer ring are dummies with their collectors on pg. Its PMOS mirror is three rows of two-finger units in one well. MB sits at the centre and MO1's units in three columns around it, so MO1's centroid is MB's, and MO2's is 0.14 um off it. MA sits one slot beside MB, because one unit cannot be symmetric with it. MO1's fingers are 4.68 um against 4.5 um for the others, the 8.32 units of the Ic1 rise. R_SU is ten 39 um bars in series. The header and the thick-oxide drivers share one well on VCC, and the clamps sit in a band above the mirror.

``cb_core`` grew to the right for the divider header, 50 fingers of 20 um turned 90 degrees under R_drop, so that ``feed1`` stays about 4 um long. ``cascode_core`` grew upward for the hold: its 11 bars and two dummies stand as one array left of C_b3, with the base3 tap between bars 3 and 4 at the array's head, where R_vb sits. C_vb sits at the top right above C_dec2, its bottom plate on VCC. The bleeder sits beside the left end of Q2's collector strap. The mirror's ready flag sits under C_B1a, whose plates are on Metal5 and TopMetal1, in three rows: the comparator pair with ``ip1``'s finger between two halves of ``vb1``'s, the PMOS devices, and the resistors.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Core
     - Area
     - Extracted wiring against the wire loads it replaced
   * - ``cb_core``
     - 5859 um2
     - 377 fF in all, most of it on the divider header's source and drain sheets, which sit on VCC and ``feed1`` behind C_dec1. Before the header, 105 fF. col 10.7 fF, rfin 9.8 fF and lp1 6.7 fF against 5 fF each, and base 25.6 fF (5 fF) and drop 20.6 fF (2 fF), grounded at RF by C_b1 and C_dec1.
   * - ``cascode_core``
     - 24849 um2
     - 515 fF in all. The hold array and its routes added 6136 um2. Before it, 236 fF. e2 26.7 fF, base2 21.4 fF, col3 21.0 fF and mid 20.4 fF against 5 fF each. ls2 4.8, lp2 5.3 and rfout 3.4 fF are under the estimate. base3 26.6 fF is grounded by C_b3.
   * - ``bias_mirror``
     - 17694 um2
     - 164 fF in all, mostly on the emitter and ground sheets. Every net sits behind a 10 pF filter or a reference, so no RF figure moves.
   * - ``ptat_core``
     - 15129 um2
     - 885 fF in all against the 18 fF of its nine schematic loads, mostly on pg, ``vsw`` and the array's sheets. pg already carries several picofarads of PMOS gates, and the wake-up and start-up rows hold with it.

The extractions come from ``signoff extract signoff/CORE.toml CORE``. The plan's 5 fF estimate held for the coil pins, but the collector and emitter nets of the RF rows came out four to six times higher, and that is what cost the gain of attempt 2.

Design failures
---------------

Mirror dummies with every terminal on ground
   See "Convergence". A unit with no bias stopped gmin stepping with a singular matrix in some samples. Each dummy's collector now sits on a reference collector, and the grid of solver options is gone.

Oscillation at 148 GHz at the fast corners
   See "Stability above 80 GHz". R_stop damps Q3's base, and ``sparam`` sweeps to 300 GHz.

Substrate current left out of the model
   See "Model". Each unit's Y-matrix is now taken to ground at all three terminals.

Thermal impedance from an AC analysis
   See "Model". ngspice's AC analysis turns the sign of the VBIC thermal node, so the impedance comes from a transient.

Two-tone window inside the thermal settling
   See "IIP3". The window now starts at 120 ns.

A window one point long
   ``numpy.arange`` from 120 to 140 ns in 0.25 ps steps gave 80001 points, one more than a whole period of the 50 MHz spacing, and a known two-tone test read 0.3 dB off. ``measure/iip3.py`` counts the points.

Start-up too weak
   The first start-up had two stacked 1 um NMOS devices, and its release tripped at 5 % of the core current. The core came on only after VCC had reached full supply, so the bias error at 1.2 us was 97 % at tt. The start-up is now one 2/0.5 um NMOS, and the release trips at about half the core current.

Q2's base gain not printed
   ``ac lin 2 31G 36G`` gives a single row in ngspice 45. ``sparam`` sweeps 11 points and takes the 31 and 36 GHz points.

Mirror left at the old coil
   When Le moved from 1.0 to 1.2 nH, the mirror kept the DC resistance of a 1.0 nH coil, and Ic1 read 2.2 % low. Each reference emitter resistor is now stated against its coil, and moved with L_E2 in this release.

Bias deck's guess at slow_hot
   See "Gain step", "The model". The model's deck of the bias network guessed the PTAT core's pg at a fixed 0.8 V. At slow_hot on the schematic cores its operating point failed and every node read NaN, so the ``model`` bench gave no figure there. It now guesses VCC less 0.7 V, as the amplifier benches' guide does, and the other corners' impedances are unchanged to nine digits.

A compression window one point short
   See "Gain step", "Compression". Each tran of ``make p1db`` stopped exactly at the end of its two windows, and one run held 1023 rows. ngspice clamped the earlier window's index from -1 to 0 with a warning, and that window slipped by one point. The bench now runs two steps past its windows.

A coil moved without its mirror resistor
   See "Gain step", attempt 4. A trial on the extracted decks moved Le from 1.2 to 0.9 nH and left RE1 at the old coil's DC resistance. Q1's emitter then had 2.9 ohm less resistance than its mirror assumed, about 1.8 mV of Vbe or 7 % of Ic1 by calculation, and S21 at slow_hot read 0.15 dB over the run with RE1 moved. The trials now move RE1 with Le, and Le stays at 1.2 nH.

Emitter current read as collector current
   ``dc`` took Ic1 and Ic2 from the emitter coils, which carry the base current too. Ic1 is the current in Lp1. Ic2 is the geometric mean of the currents in L_E2 (Ic2 (1 + 1/beta)) and Lp2 (Ic2 beta/(beta + 1)), both outside the drawn cores, because the extraction renumbers Q2's units.

A complex vector in the DC data
   ngspice's ``sqrt`` of a vector that is negative at one point returns a complex vector, and ``wrdata`` then writes two columns of one name. The script read the imaginary column, and Ic2 read 0. The geometric mean is now taken in the script, and ``read_table`` fails on a repeated column name.

Live reference precharging the ramp
   A ``.ic`` for the live run of ``startup`` also held the core's nodes at time zero of the ramp. The live run is found with ``.nodeset``, and the bench prints ``core_start_max_v``.

Cubes in a behavioural source
   The first known-cubic test deck wrote ``v(source) ^ 3`` in a B source, which lost the sign of negative values, and the script read an IIP3 of +42 dBm. The deck multiplies the voltage out.

Capacitors over the MIM limit
   C_B1 and C_B2 were one 81.65 um cap_cmim each, which DRC refused (MIM.g). Each is now two 57.73 um devices.

rsil guard ring
   The rsil generator's guard ring sits 0.2 um from the EXTBlock that Magic writes, against 0.31 um (EXTB.c). R1 is drawn without its ring, and R2 with a wider clearance.

Negative output resistance after extraction
   See attempt 2 above.

Two-tone window too early
   See the IIP3 section.

Q3's base hold from MOS diodes
   See "Q3's base hold". The level moved from 0.74 to 1.40 V over the corners. Equal rppd bars hold 8/11 of VCC.

Collectors lifted before their bias at a wake-up
   The divider's header and R_b3's header closed within nanoseconds of ``en``, before Ic1 and Ic2 flowed, and Q1 and Q2 reached 1.29 and 1.31 V at 1.6 V. The mirror's ready flag now closes the divider's header, and a bleeder keeps Q3 on (see "Wake-up stress").

Q3's base hold behind a supply ramp
   The 62 kohm bars with C_b3 lagged a 1 us ramp with ``en`` low by 0.36 V, and Q3 reached 1.35 V at -40 C. The bars are 30 kohm, and C_vb carries the base along the ramp.

Thin-oxide drains under a fast header
   With R_RAMP alone the switched rail rose in 5 ns at a wake-up, while ``ip1``, ``ip2`` and nb were still near ground, and MO1 saw 1.57 V from drain to source at slow_hot. C_RAMP now sets the rail's slew (see "Wake-up").

Switched rail pulled below ground
   With C_RAMP in place and the rail's clamp gated from ``clamp``, the clamp let go at once when ``en`` rose, and ``hdr``'s fall pulled the floating rail to -0.24 V through C_RAMP before the header conducted, which forward-biases the PMOS wells. The rail's clamp is now gated from ``hdr``, so it holds the rail until the header turns on.

Start-up lagging the supply ramp
   With ``en`` following the supply, ``hdr``'s 1 um pull-down could not hold the header's gate down below a supply of about 0.8 V, so the core started late and the start-up error at slow_cold grew from 0.24 % to 1.9 %. The pull-down is 10 um wide, which only R_RAMP limits at full supply.

Wire loads in a drawn core's schematic
   The PTAT core's schematic kept its nine 2 fF wire loads, and LVS refuses ideal elements. They were dropped when the core was drawn, as the other cores' were, and the extraction gives 885 fF in their place.

Mirror inputs from device probes
   ``dc`` read ``ip1`` and ``ip2`` as MO1's and MO2's drain currents, which the extraction of the drawn PTAT core renumbers. Each mirror input is now its references' emitter current, read from the emitter resistors' drops against replicas of RE1 and RE2a in the deck, plus its stage's base current from the coils.

Extracted headers unknown to the model
   The extraction writes the divider header as 50 fingers, some with drain and source exchanged, and keeps the hold array's two shorted dummy bars. The model bench refused all of them. It now joins every finger on the header's nets in either orientation and skips shorted bars, and ``tests/test_model.py`` holds such a netlist.

Planted model fault stopping the model bench
   With Q2's emitter wired past its coil, the model bench's self-heated unit deck stopped on 'singular matrix' at slow_hot, inside gmin stepping, with Q2's base-collector junction forward biased by 0.18 V. A crash is no catch, so the fault was not caught. Every terminal of that deck is held by a source, so it now takes a plain operating point, which converges at every corner with and without the fault. The fault reads 2.0 to 2.4 dB of disagreement at every corner.

Bias bars at the gain switch
   See "Gain step". The kit's rppd model lumps a bar's body capacitance at its ends, so a 104 kohm drain bias and a 20 kohm gate resistor put about 7 fF on the switch. A small thick-oxide PMOS holds the drain, and the driver's channel lets the gate float.

Gate drive from the drop node
   See "Gain step". A strong input pulled the drop node down and the switch's gate with it, so the low-gain mode's gain rose 2.65 dB before compression. The gate level now comes from a divider on VCC.

Drain overshoot at a wake-up
   See "Gain step". Q1's collector carried the off switch's drain to 1.23 V through C_BLK. M_B holds the drain at a lower tap and clamps it.

