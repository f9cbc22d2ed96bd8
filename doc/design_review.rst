Design review
=============

The plan of Truka was reviewed before any design work by reviewers who had no part in it and were given only the specification and the plan. They worked by reading and hand calculation, and ran no simulation. A second reading of the plan against the specification added cases 10 to 13, which were checked here by the shortest simulation that shows each. The table gives each failing case, its severity, the fix, and the test or run that covers it. "Now" means that the test runs in CI in this release; anything else names the part that will bring it, and that part stands in ``signoff/pending``.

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
     - Later: ``dc`` at 1.6 V and 125 C over 20 seeded mismatch samples at each process, with the corners of the next release.
   * - 4
     - The gain split was undefined, and the cascode cannot give 9 dB. With a feedback factor of 4 the cascode gives at most 3.1 dB, so a 6 plus 9 dB split gives at most 9.1 dB.
     - serious
     - 12 dB from ``rfin`` to Q2's base at 31 GHz, rising to 14 dB at 36 GHz, and 2 dB in the cascode.
     - Now: ``sparam`` prints ``q2_base_gain_31_db`` and ``q2_base_gain_36_db`` at every corner that it runs.
   * - 5
     - A cubic-only memoryless model misses the IIP3 row. The second-order products at 50 MHz and 62 GHz move both stages by several dB.
     - serious
     - The model fits a1, a2 and a3 of each stage and carries the second-order products through the network impedances at the difference and the second harmonic. It prints the cubic-only IIP3 beside the full one.
     - Now: ``make iip3-transient`` at tt, slow_cold and fast_cold, recorded in the design notes. It gives -12.6 dBm at tt and -15.8 dBm at slow_cold, so the finding holds on the schematic and stands in ``signoff/pending``. Later: the ``model`` bench at slow_cold and fast_cold.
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
     - Now: the gain, match, noise and stability rows are judged with the 0.2 nH feed. Later: the model bench gets the same feed.
   * - 11
     - The 20 pH ground returns cannot be placed when each core has one ground pin. Q3's base current then returns through C_b3 without crossing any return inductance, so K and delta miss the parasitic that destabilises a cascode.
     - serious
     - C_b1, C_dec1, C_b3 and C_dec2 have their own ground pins (``gnd_b1``, ``gnd_dec1``, ``gnd_b3``, ``gnd_dec2``), apart from the substrate, and each 20 pH is placed in the stage files, one under each emitter coil too.
     - Now: ``sparam`` for K and delta with every return in place.
   * - 12
     - The IIP3 model would count Q1's second-order feedback twice. An a3 fitted from a sweep through 50 ohm already holds a2 acting back through the source, and carrying the second-order products through the real impedances again gives about -13 dBm for a stage that gives about -5 dBm.
     - serious
     - The model fits a1, a2 and a3 from a direct base-emitter sweep with no source resistance, and applies the source and coil impedances once, at each product's frequency.
     - Later: the model, whose pending row carries this rule.
   * - 13
     - A ``.ic`` for the live reference run precharges the ramp too, because ngspice applies a deck's ``.ic`` to every transient. A scratch deck showed a node held at 0.7 V at time zero of a ramp from 0 V, so a weak start-up could pass.
     - serious
     - The live reference is found with ``.nodeset``, which only guides the operating point. At VCC = 0 that point is all zero, so the ramp starts discharged.
     - Now: ``startup`` prints the largest core node voltage at time zero of the ramp (``core_start_max_v``).
