Design review
=============

The plan of Truka was reviewed before any design work by reviewers who had no part in it and were given only the specification and the plan. They worked by reading and hand calculation, and ran no simulation. A second reading of the plan against the specification added cases 10 to 13, which were checked here by the shortest simulation that shows each. Cases 14 to 21 come from a review of the first whole-amplifier circuit and its runs, cases 22 to 25 from a review of the changed plan, case 26 from the model's check against the transistor two-tone, cases 27 to 32 from a review of the extracted release and of the plan for the power-down and gain-step modes, cases 33 to 37 from the same review's findings on the power-down mode and the undrawn PTAT core, cases 38 to 40 from its findings on the model's IIP3 and on the gain step, and cases 41 and 42 from reports on the wake-up and on the documents. The table gives each failing case, its severity, the fix, and the test or run that covers it. "Now" means that the test runs in CI in this release; anything else names the part that will bring it, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A beta helper stacks a second Vbe in the mirror. At slow_cold the Q2 reference needs 1.66 V above ground on a 1.4 V supply, and at 1.6 V and 125 C it sits at two Vbe, above the breakdown limit.
     - serious
     - Diode-connected references, each collector tied to its base through N times the base resistance of its RF device. Every reference sits at one Vbe, and the error is (N+1)/beta.
     - Now: ``dc`` prints every reference collector (``vref_*``) and every PMOS output's Vsd (``vsd_*``, at least 0.2 V), and the breakdown row covers every reference HBT in ``vce_max_v``. CI runs ``dc`` at tt and at 1.6 V and 125 C. The slow_cold run was made once with ``signoff sim`` (least Vsd 0.50 V) and joins CI with the corners.
   * - 2
     - The emitter coils' DC resistance is not mirrored. A 1 nH Le has about 10 ohm in the Q = 10 model, which pulls Ic1 to 0.43 to 0.47 mA, and L_E2 pulls Ic2 to about 2.6 mA.
     - serious
     - Each reference emitter carries N times the DC resistance of its stage's emitter coil.
     - Now: ``dc`` prints ``ic1_error_pct`` and ``ic2_error_pct`` against 0.52 mA and 3.0 mA scaled by T/300 K at every corner that it runs. They are within 3 % at tt and outside it at the resistor corners, which stands in ``signoff/pending``.
   * - 3
     - Mismatch uses up Q1's breakdown margin. With a 0.40 V drop the expected worst Vce1 of 20 samples at 1.6 V and 125 C is 1.21 to 1.22 V, and the locked breakdown row draws no mismatch.
     - serious
     - A 0.50 V drop at 27 C, two reference units for Q1, and the fix of case 2.
     - Run: ``make breakdown-mismatch`` draws 20 seeded samples at each process at 1.6 V and 125 C. The worst Vce is 0.992 V (slow_hot, sample 18) in the run of 2026-12-23, recorded in the design notes. The same target runs at 1.6 V and -40 C for case 16.
   * - 4
     - The gain split was undefined, and the cascode cannot give 9 dB. With a feedback factor of 4 the cascode gives at most 3.1 dB, so a 6 plus 9 dB split gives at most 9.1 dB.
     - serious
     - 12 dB from ``rfin`` to Q2's base at 31 GHz, rising to 14 dB at 36 GHz, and 2 dB in the cascode.
     - Now: ``sparam`` prints ``q2_base_gain_31_db`` and ``q2_base_gain_36_db`` at every corner that it runs.
   * - 5
     - A cubic-only memoryless model misses the IIP3 row. The second-order products at 50 MHz and 62 GHz move both stages by several dB.
     - serious
     - The model fits a1, a2 and a3 of each stage and carries the second-order products through the network impedances at the difference and the second harmonic. It prints the cubic-only IIP3 beside the full one.
     - Now: the ``model`` bench at every corner prints ``iip3_dbm`` and ``iip3_cubic_dbm``, and the IIP3 row is judged on the first. ``tests/test_model.py`` holds a degenerated device whose full and cubic-only IIP3 follow in closed form. Run: ``make iip3-transient``, compared with the model in the datasheet.
   * - 6
     - The noise budget left out re and the scaling of internal sources with temperature. At slow_hot the noise figure reaches 6.44 to 6.57 dB against the 6.5 dB row.
     - serious
     - Q1 from 4 to 6 units, and the budget rebuilt for each corner.
     - Now: ``noise`` prints the largest device shares of the output noise at 31 GHz, and the noise row runs at every corner, slow_hot included.
   * - 7
     - The start-up figure cannot see a dead core. A core stuck at zero gives the same current at 1.2 us and 4 us, so the error reads 0 %.
     - serious
     - The reference for each current is a second transient in the same deck, started live at full supply.
     - Now: the planted fault ``startup_disconnected`` must fail the startup row, and ``tests/test_measure.py`` holds a flat-zero start-up that must read 100 %.
   * - 8
     - A truncated transient reads as a pass, because interpolation past the end returns the last sample twice.
     - moderate
     - The scripts fail on an ngspice failure, on 'timestep too small' and on data that ends before the window, and never extrapolate. The benches use Gear, reltol = 1e-4 and an explicit maximum step.
     - Now: ``tests/test_measure.py`` holds waveforms cut at 0.5 us and 2 us and a stalled log, each of which must fail.
   * - 9
     - The settling rule ignored that collector current is exponential in base voltage. A 2 % error is 0.4 mV at a base, so a base behind a 40 ns RC needs 7.7 time constants.
     - moderate
     - The core and references are on by VCC = 1.2 V, and every bias time constant stays under 44 ns.
     - Now: ``startup`` prints ``ip1_settle_us`` and ``ip2_settle_us`` and each current's error at 1.2 us.
   * - 10
     - Stage 2's load returns to VCC with no RF bypass, and every bench had an ideal supply. A 0.2 nH supply feed adds j39 ohm in series with Lp2, and the gain and stability would then hang on the user's supply wiring while every row still passes.
     - serious
     - C_dec2 bypasses VCC beside R2 with its own 20 pH return, and the ``sparam`` and ``noise`` benches feed VCC through 0.2 nH.
     - Now: the gain, match, noise and stability rows are judged with the 0.2 nH feed, and the ``model`` bench and the model use the same feed.
   * - 11
     - The 20 pH ground returns cannot be placed when each core has one ground pin. Q3's base current then returns through C_b3 without crossing any return inductance, so K and delta miss the parasitic that destabilises a cascode.
     - serious
     - C_b1, C_dec1, C_b3 and C_dec2 have their own ground pins (``gnd_b1``, ``gnd_dec1``, ``gnd_b3``, ``gnd_dec2``), apart from the substrate, and each 20 pH is placed in the stage files, one under each emitter coil too.
     - Now: ``sparam`` for K and delta with every return in place.
   * - 12
     - The IIP3 model would count Q1's second-order feedback twice. An a3 fitted from a sweep through 50 ohm already holds a2 acting back through the source, and carrying the second-order products through the real impedances again gives about -13 dBm for a stage that gives about -5 dBm.
     - serious
     - The model fits a1, a2 and a3 from a direct base-emitter sweep with no source resistance, and applies the source and coil impedances once, at each product's frequency.
     - Now: the ``model`` bench fits each device with its terminals held by ideal sources, and the model applies the source, coil and bias impedances in its nodal equations at 31 GHz, 50 MHz and 62 GHz. ``tests/test_model.py`` checks the second-order feedback through a 10 ohm emitter resistor against its series inversion.
   * - 13
     - A ``.ic`` for the live reference run precharges the ramp too, because ngspice applies a deck's ``.ic`` to every transient. A scratch deck showed a node held at 0.7 V at time zero of a ramp from 0 V, so a weak start-up could pass.
     - serious
     - The live reference is found with ``.nodeset``, which only guides the operating point. At VCC = 0 that point is all zero, so the ramp starts discharged.
     - Now: ``startup`` prints the largest core node voltage at time zero of the ramp (``core_start_max_v``).
   * - 14
     - Q2's base sees about 2.3 kohm at the 50 MHz two-tone difference (R_iso2 = 4 kohm with Cc), so the second-order base current develops a voltage there that mixes back into IM3. The transistor two-tone gave -12.6 dBm at tt and -15.8 dBm at slow_cold.
     - serious
     - R_iso2 is 0.53 kohm and Q2's reference has two units, so the base sees about 0.6 kohm at 50 MHz. Ic2 rose by 8 % to 3.23 mA. L_E2 fell to 0.09 nH (0.06 nH after case 26) to win back the gain that R_iso2's load and the extracted wiring took. The products are also read at Q2's base, which splits the two stages' shares.
     - Now: the ``model`` bench at every corner, with the bias network's impedance at Q2's base from its own block simulation at 50 MHz. Run: ``make iip3-transient`` at tt, slow_cold and fast_cold.
   * - 15
     - S21 was 8.94 dB at 36 GHz at slow_hot, because the inter-stage resonance moves down as the HBTs slow and the MIM capacitors grow.
     - serious
     - Cc from 0.60 to 0.34 pF, with Ls and Lp1 centred on the extracted cores (1.15 and 1.6 nH), gives room at both band edges. S21 is at least 11.2 dB at every corner on the extracted cores (with R_stop), after four recorded attempts.
     - Now: ``sparam`` at every corner, with Q2's base gain at 31 and 36 GHz printed.
   * - 16
     - Q1's drop was PTAT, so Vce1 was 1.198 V at 1.6 V and -40 C while Q1's collector-base voltage was near 0 V at 1.4 V and 125 C.
     - serious
     - Q1's collector sits on a divider (R_drop and R_tap), at 0.80 VCC less Ic1 times 0.45 kohm. The drop grows with the supply as well as with Ic1.
     - Now: the project's rows ``breakdown_cold`` (at most 1.15 V at 1.6 V and -40 C) and ``q1_headroom`` (Vcb1 at least 0 V at 1.4 V and 125 C) at every process. Run: ``make breakdown-mismatch`` over 20 samples at each process.
   * - 17
     - A mismatch sample at slow_hot stopped ``sparam`` with 'singular matrix' in the operating point.
     - serious
     - Every bench guides the PTAT core and the mirror nodes with ``.nodeset``. The scripts still fail on 'singular matrix'.
     - Now: the gain and match mismatch rows at tt and slow_hot, 20 samples each.
   * - 18
     - One reference unit set most of Ic2's spread, so S21 spread by 1.7 dB over 20 samples at slow_cold.
     - moderate
     - Q2's reference has two units (N = 4), each with its own emitter resistor. The reference current is 0.81 mA at tt, and the supply power is 7.89 mW.
     - Now: the mismatch rows at tt and slow_hot. The worst S21 of 40 samples is 10.02 dB (slow_hot) on the extracted cores with R_stop.
   * - 19
     - The pending row ``bias-corners`` held Ic1 and Ic2 to 3 % of their planned values, which the plan never meant, because the absolute currents follow R_P.
     - minor
     - The row is removed. ``dc`` prints each mirror's ratio error against its unit ratio.
     - Now: ``dc`` prints ``mirror1_error_pct`` and ``mirror2_error_pct`` at every corner.
   * - 20
     - The noise bench's source resistor was at 317 K, because ngspice 45 reads a resistor's ``temp`` in ``.noise`` as an offset from TNOM, so every noise figure read about 0.15 dB high.
     - moderate
     - The source resistor is silent (``noisy=0``) and ``measure/noise.py`` adds its 290 K noise, F = 1 + inoise^2/(4kT0 50 ohm).
     - Now: ``tests/test_measure.py`` runs a matched 6 dB pad through ngspice and the script at 290 K and at 125 C (6.02 and 7.09 dB).
   * - 21
     - The output is poorly matched, S22 of -2.1 dB at 36 GHz, so the gain depends on the next stage's input.
     - moderate
     - No gate. Cout (47 fF) and Lp2 were trimmed with the gain. Sections that improved S22 cost S21 at slow_hot, so none was kept.
     - Now: ``sparam`` prints ``s22_max_db`` at every corner, and the design notes record it.
   * - 22
     - A PTAT drop cannot keep Vce1 under 1.15 V at 1.6 V and -40 C and Q1's collector-base voltage positive at 1.4 V and 125 C, because its hot-to-cold ratio is 1.72 and both ends need at most 1.53.
     - serious
     - The divider of case 16 serves both ends with one resistor, because the two ends also sit at opposite supplies.
     - As case 16.
   * - 23
     - A DC sweep with self-heating on runs the thermal loop at full gain, so a3 would come out about three times too large at tt and change sign at slow_cold.
     - serious
     - The model sweeps with ``selft=0`` at the operating temperature and adds the thermal loop as its own impedance at 50 MHz.
     - Now: the ``model`` bench sweeps each device with ``selft=0`` at its junction temperature and fails when that unit's current differs from the self-heated one by over 1 %. The thermal impedance at 50 MHz comes from a transient of the self-heated unit. Run: the datasheet puts the model beside the transistor two-tone at tt, slow_cold and fast_cold.
   * - 24
     - The 6.5 mW power target blocked the fixes of cases 14, 18 and 22.
     - moderate
     - The target is 8 mW at tt, inside the 9 mW row.
     - Now: the supply power row at tt gives 7.89 mW.
   * - 25
     - The plan's mirror rule said N times R_iso, while the base resistor also carries R_S's drop, so following it with a small R_iso2 would put Ic2 10 to 19 % low.
     - moderate
     - Each reference's base resistor is N (R_iso + R_S): 9.0 kohm for Q1 and 6.12 kohm for Q2.
     - Now: ``dc`` prints each mirror's ratio error at every corner. It is within 2.1 % wherever ``dc`` runs in CI, and within 3.7 % at the crossings.
   * - 26
     - The amplifier oscillated near 148 GHz at the fast corners. C_b3's 20 pH ground return made Q3's base inductive there, and |S22| reached +8.8 dB at 149 GHz at fast_cold, above the 80 GHz end of the stability rows. The transistor two-tone at fast_cold carried the oscillation at -27 dBV, above the tones, and read 3.5 dB under the model.
     - serious
     - R_stop, 22 ohm in series with C_b3, damps the base. It took 0.5 dB of S21 at slow_hot, which L_E2 at 0.06 nH wins back.
     - Now: ``sparam`` also sweeps from 80 to 300 GHz, and the project's row ``stability_above_80ghz`` holds K at 1 or more there at every corner.
   * - 27
     - The gain held in every sample but not at three sigma. Over the 20 samples at slow_hot S21 had a mean of 10.87 dB and a sigma of 0.42 dB, so the mean less three sigma was 9.62 dB, and about 2 % of parts would miss 10 dB.
     - serious
     - The spread was broken down by source before a fix was chosen (design notes, "Gain yield"). The ΔVbe pair went from 2 and 16 to 8 and 64 units, and Ic1 rose by a fifth with the divider at Q1's collector made stiffer, so that its drop is unchanged. The target is 10.2 dB, so that the modes can spend 0.2 dB.
     - Now: the project's row ``gain_three_sigma`` holds S21's mean less three sigma over 20 samples at 10 dB or more at tt and slow_hot. It reads 10.46 dB at slow_hot.
   * - 28
     - Convergence rested on a grid of solver options. With 20 samples at slow_hot ``dc`` stopped at sample 17 with a singular matrix inside a mirror dummy, and ``make breakdown-mismatch`` lost 2 of its 180 runs. The options had been chosen by rerunning CI's own decks.
     - serious
     - The mirror's dummies had all four terminals on ground. Each dummy's collector now sits on its neighbour's reference collector, in the schematic and the layout. The 1 Tohm shunts, the 10 pS gmin and the guesses at the Q2 reference emitters are gone. What stays is gmin stepping from the start, which runs at fast_cold and fast_hot show is still needed, and a guess at the PTAT core's live state.
     - Run: ``sparam``, ``noise``, ``dc`` and ``startup`` at tt and slow_hot with 20 samples at the seeds of CI and at four other seeds, every corner once, and ``make breakdown-mismatch``: 1087 runs, none stopped (design notes, "Convergence").
   * - 29
     - The noise figure at slow_hot was 6.14 dB, against the plan's 6.0 dB target, with Q1's six units giving 70 % of the output noise at 31 GHz.
     - moderate
     - The target stays. Ic1 a fifth higher lowers it to 5.78 dB, because Q1's gain then holds down the later stages' share.
     - Now: ``noise`` at every corner in CI.
   * - 30
     - The README's two commands failed on a stock machine. With the operating system's Python first on the path, ``make test`` stopped at pip's "externally-managed-environment" error.
     - moderate
     - ``make deps`` installs the packages into a virtual environment, ``build/venv``, and the benches' scripts run from it.
     - Now: ``.ci/run`` runs ``make main`` and ``make test`` once with ``/usr/bin/python3`` first on the path, from no environment.
   * - 31
     - The datasheet gave no reverse isolation (S12) and no compression point, and the README's schematic column described the circuit before the cores were drawn.
     - minor
     - ``sparam`` prints ``s12_max_db``, and the datasheet gives S12 and S22 beside S21 and S11 at every corner. The schematic column is dropped. The compression point comes with the gain step.
     - Now: ``tests/test_measure.py`` checks S12 on known two-ports, with the greatest value at either band edge. The datasheet's tables come from the ``signoff run`` that they name.
   * - 32
     - The yield budget left no room for the mode hardware, and the PTAT core's own mismatch moved every current together. Its pair of 2 and 16 units gave a ln-ratio sigma of 0.075, 3.6 % on every current and about 0.21 dB of S21 sigma, which no layout removes because the kit's mismatch is random for each instance.
     - serious
     - The three-sigma target is 10.2 dB before the modes. The pair is 8 and 64 units, and the PTAT core's HBTs now give 0.10 dB of S21 sigma at slow_hot, from 0.23 dB.
     - Now: the row of case 27. The same row must hold after each mode is added.
   * - 33
     - The PTAT core was not drawn, so signoff labelled every row of the amplifier "on the schematic" although the three other cores were extracted.
     - moderate
     - The PTAT core is drawn with its power-down switches, its ΔVbe pair as a common-centroid array with a ring of dummies and its PMOS mirror interdigitated.
     - Now: ``signoff/ptat_core.toml`` (DRC, LVS, LEF and a row on the core alone), and every row of ``signoff/truka.toml`` runs with all four cores extracted.
   * - 34
     - Grounding the ΔVbe pair's base leaves the PTAT core half on. pg discharges through the diode-connected PMOS in weak inversion, so 1 us after ``en`` falls Q2's mirror would still draw about 46 uA at fast_hot, and in steady state the 16 QB units see 1.3 to 1.5 V.
     - serious
     - A thick-oxide header opens the core's PMOS sources and wells, C_H sits on the switched rail, and weak thick-oxide clamps hold the rail, nb, ``ip1`` and ``ip2`` at ground. The start-up's resistor hangs on the switched rail, so its path opens too, and the divider at Q1's collector and R_b3 are opened at their VCC ends.
     - Now: the rows ``powerdown_current`` and ``powerdown_current_1us`` at 1.6 V, and ``powerdown_breakdown`` at 1.6 V, -40 and 125 C, with every HBT of the core and the references in it, at every corner.
   * - 35
     - With R_b3 merely opened, nanoamperes of leakage through Q2 lift Q3's base, and Q3 sees 1.42 V at fast_cold. Holding the base at VCC/2 against R_b3 would draw 0.8 mA.
     - serious
     - R_b3 has its own header, Q2's base follows ``ip2`` to ground, and 11 equal rppd bars behind two thick-oxide switches hold Q3's base at 8/11 of VCC for 4.8 uA (see case 41). A stack of MOS diodes was tried first and moved the level from 0.74 to 1.40 V over the corners.
     - Now: ``powerdown_breakdown`` at 1.6 V and -40 C at fast_cold, and the planted fault ``hold_switch_on_enb``, which pulls Q3's base to ground and must fail that row.
   * - 36
     - Devices gated from VCC-level controls see the whole supply on thin oxide, and at a wake-up at full supply su charges to VCC in about 4 ns, before the release, so M_S1 sees 1.6 V from gate to source.
     - serious
     - Every device gated from ``en`` or its inverse is thick-oxide. A diode-connected npn13G2 holds su one Vbe up, and the header's slow turn-on ramps the switched rail over about 70 ns, so the core's drains come up with it. The gain switch's bias comes with the gain step.
     - Now: the row ``thin_oxide`` takes the largest gate-source, gate-drain and drain-source voltage of every thin-oxide device through a ramp with ``en`` low, a wake-up and a power-down at 1.6 V, at every corner.
   * - 37
     - Wake-up in 200 ns does not fit the plan's own time-constant rule. pg's pole is about 52 ns, the core needs about 170 ns from release to 2 %, and C_B1 takes about 70 ns to charge, so the Ic1 error at 200 ns would be 2.5 to 3 % at slow_cold.
     - serious
     - The row is at 500 ns and the aim stays at 200 ns. C_N is halved, which brings the PTAT current within 2 % 107 ns after ``en`` rises at slow_cold, and Ic1 within 2 % at 227 ns. C_B1 and C_B2 are neither held nor precharged, because the 500 ns row holds without it (design notes, "Power-down").
     - Now: the row ``wake_up`` at every corner, with each current's error printed at 200 and 500 ns.
   * - 38
     - The model judges the IIP3 row but read 3.7 dB above the transistor two-tone at fast_hot and 0.9 dB above it at slow_hot. Its second-order currents are quasi-static from DC sweeps, and it leaves out the junction charges that carry the 62 GHz products and Q2's base-collector charge near forward bias.
     - moderate
     - Not fixed in this release. The model now carries both gain modes, and its devices can be made linear one at a time, which showed that Q1 and its interaction with Q2 set the low-gain mode's products (design notes, "Gain step").
     - Open: ``make iip3-transient`` and ``make iip3-transient GAIN_MODE=1`` at five corners, recorded beside the model's figures. Neither was run on this circuit, and the item stands in ``signoff/pending``.
   * - 39
     - An NMOS gain switch returned to the drop node has only 0.3 V of drive at slow_cold, so the step vanishes there, and a switch gated at VCC level sees the whole supply on thin oxide.
     - serious
     - The switch's channel sits behind C_BLK, biased at ground when on and held at 4/7 of VCC by a thick-oxide PMOS when off. Its gate level is 5/7 of VCC from a divider on the header's output, 1.14 V at 1.6 V, and ground in power-down. Every device gated from ``gain_low`` is thick-oxide. Ron and Coff of the switch are in the step and in the high-gain cost, which exceeds the 0.2 dB budget (design notes, "Gain step").
     - Now: the row ``gain_step`` (8 to 12 dB at every corner), the row ``thin_oxide``, whose bench now toggles ``gain_low`` with ``en`` high and with ``en`` low, the core's row ``switch_gate`` at 1.6 V and -40 C, the row ``gain_toggle`` at tt, slow_cold and fast_hot, and the planted fault ``gain_switch_source_open``, which must fail ``gain_step``.
   * - 40
     - The yield budget has no room for the mode hardware: the modes' 0.2 dB takes the three-sigma gain from 10.0 to 9.8 dB.
     - serious
     - The gain step's off switch and drain cost 1.05 dB at slow_hot with the old coils, more than the budget. A retune of Lp1, Ls, Lp2, Cout and L_E2 around the switch won back 0.37 dB, for 0.2 dB of the model's IIP3 at slow_cold (design notes, "Gain step", attempt 4). The 0.2 dB budget is still exceeded (S21 at slow_hot 11.20 dB against 11.88 dB before the step).
     - Now: the row ``gain_three_sigma`` reads 10.17 dB at slow_hot, and the locked row over every sample 10.54 dB (``signoff sim`` of 2026-12-23 on commit 7ba50b2).
   * - 41
     - At a wake-up at 1.6 V, Q1 and Q2 reached 1.29 and 1.31 V before their currents flowed, and Q3 1.35 V after a ramp with ``en`` low.
     - serious
     - Mirror ready flag, Q3 bleeder, faster hold.
     - Now: ``wake_breakdown``, and fault ``header_on_enb``.
   * - 42
     - The documents gave no supply ramp or input level for the Vce rows, no frequency for the step, and no history for the wake-up time.
     - moderate
     - Stated, with runs named.
     - Datasheet.
