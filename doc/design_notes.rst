Design notes
============

These notes keep the sizes that differ from the plan, each design failure with its cause and fix, every attempt at a row that missed, and the runs made outside CI. Every figure names the run that made it. "Extracted" means that ``cb_core``, ``cascode_core`` and ``bias_mirror`` were simulated from their drawn layouts after capacitance-only extraction, with the PTAT core, the coils and the 20 pH returns as schematics. "Schematic" means the figure was taken before the cores were drawn, with the estimated wire loads.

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
     - 1.6 nH, 2.5 ohm
     - Peaks stage 1 near the top of the band. R1 is kept small, because the coil's own loss sets most of the damping.
   * - Ls, Cc
     - 1.15 nH, 0.34 pF
     - Series network between the stages, centred on the extracted cores so that slow_hot keeps 11 dB at both band edges
   * - L_E2
     - 0.09 nH
     - gm2·ω·L_E2 = 2.2 at 31 GHz. It was 0.18 nH in the first circuit and 0.15 nH on the schematic of this release, and was lowered to win back the gain that extraction took.
   * - Lp2, Cout
     - 0.35 nH, 47 fF
     - Output network, set for the most S21 at slow_hot with the extracted collector capacitance
   * - R_iso2
     - 0.53 kohm
     - Holds Q2's base to about 0.6 kohm at the 50 MHz two-tone difference (review finding 14)
   * - Q2 reference
     - 2 units, N = 4, RB2 = 6.12 kohm
     - Two units halve one unit's share of Ic2's spread (finding 18). RB2 is N (R_iso2 + R_S2) (finding 25).
   * - RE2a, RE2b
     - 7.01 ohm each, rppd w = 40 um
     - 8 times L_E2's DC resistance for each reference unit. The rppd body is flat over temperature, as the coil model is.
   * - Q2 mirror input
     - 33 PMOS units, 0.81 mA
     - Ic2 = 3.23 mA at tt, 8 % above the plan, for IIP3 and gain within the 8 mW power target
   * - R_drop, R_tap
     - 0.5625 kohm, 2.25 kohm
     - Q1's collector sits at 0.80 VCC less Ic1 times 0.45 kohm (findings 16 and 22)
   * - C_B1, C_B2
     - 2 x 5 pF each
     - 10 pF filters drawn as two cap_cmim, because the PDK allows at most 5625 um2 of MIM in one device (MIM.g)

The supply power at tt is 7.88 mW, Ic1 is 0.521 mA and Ic2 is 3.23 mA (extracted, ``signoff sim signoff/truka.toml dc --corner tt``). The mirror ratio errors are within 2.5 % wherever ``dc`` runs in CI (extracted) and within 4.1 % at the crossings below.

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

The nominal figures are rows of the project's own configuration, ``breakdown_cold`` (at most 1.15 V) and ``q1_headroom`` (at least 0 V), at every process. The worst Vce at 1.6 V and 125 C over the same samples is 0.994 V (slow_hot, extracted), inside the plan's 1.05 V. The divider draws 0.44 mA.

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
   * - 4. Ls 1.15 nH and Lp1 1.6 nH, centred on the extracted cores (kept)
     - 11.11 dB
     - 10.10 dB
     - ``signoff sim``, extracted

Attempt 2 lost 6 dB and made the output resistance negative above 65 GHz. The first cascode layout ran the mid net (Q2's collectors and Q3's emitters) as a 54 by 10 um Metal3 plate over both rows, which added 20 fF to ground at Q3's emitter. With Q3's base returned through C_b3 and 20 pH, that capacitance made |S22| exceed 1 from 67 GHz up. Each Q2 collector now rises straight to the Q3 emitter above it on Metal2, with one narrow link, and K is above 54 at every corner. The Q3 collector strap was a full stack from Metal1 to TopMetal2 along the whole row, 37.5 fF on the output node. It is now Metal1 and Metal2 with the stack at its end only (21.0 fF), and Q1's collector pin stack was narrowed from 12 to 3 um (14.9 to 10.7 fF). The remaining loss was tuned out with the coils. Attempt 3 met the row but not the mismatch row, because the band moved up and slow_hot then missed at 26 GHz. Attempt 4 moved it back down.

Attempt 4 leaves S21 flat within 2.6 to 4.2 dB over the corners, against the stretch row's 1.5 dB, because the fast corners keep their gain at the top of the band. The noise figure at slow_hot is 6.10 dB, inside the 6.5 dB row but above the plan's 6.0 dB target, because the lower L_E2 gives stage 2 less feedback.

IIP3
----

Q2's base saw about 2.3 kohm at the 50 MHz two-tone difference with R_iso2 at 4 kohm, so the second-order base current mixed back into IM3 (finding 14). Three levers were weighed:

* the base's impedance at 50 MHz, which costs noise and some gain through R_iso2's load on the base,
* Q2's current, which costs supply power,
* the gain ahead of Q2, which costs noise figure and the gain row at slow_hot.

R_iso2 was lowered to 0.53 kohm, which with the 10 pF filter gives about 0.6 kohm at 50 MHz, and Ic2 rose by 8 % within the 8 mW target. The gain ahead of Q2 was kept, because slow_hot has no gain to spare. The two-tone bench also reads the products at Q2's base, which gives stage 1's own IIP3 referred to the input (``iip3_base2_*``).

``make iip3-transient`` runs two tones at 31.000 and 31.050 GHz at two levels of available power a tone. The script takes the tones and products over one 20 ns period of the spacing, from 40 to 60 ns. The window started at 10 ns at first. On the extracted cores the bias network was then still settling to the rectified tones, and that slow change modulated the gain, so the low level at fast_hot read -18.7 dBm against -12.0 dBm at the high level. A settling that does not scale with the drive shows up as exactly that 10 dB step per 10 dB of drive, so the window now starts at 40 ns.

The levels are now -40 and -30 dBm a tone. At -50 dBm the products of the fast corners lay under the transient's floor of about -100 dBV, so that level read up to 10 dB low there, while -30 dBm is still 10 dB under compression. The figures below come from ``make iip3-transient`` of 2026-12-22 on the extracted cores. The stage 1 figure is the IIP3 read from the tones and products at Q2's base.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Gain at 31 GHz
     - IIP3 at -40 dBm
     - IIP3 at -30 dBm
     - Stage 1 alone at -30 dBm
     - Schematic before drawing
   * - tt
     - 15.8 dB
     - -6.5 dBm
     - -6.6 dBm
     - -1.3 dBm
     - -5.7 dBm
   * - slow_cold
     - 14.8 dB
     - -9.1 dBm
     - -9.2 dBm
     - -3.0 dBm
     - -8.2 dBm
   * - slow_hot
     - 13.6 dB
     - -5.9 dBm
     - -6.5 dBm
     - -0.6 dBm
     - -4.6 dBm
   * - fast_cold
     - 17.1 dB
     - -11.8 dBm
     - -11.2 dBm
     - -8.7 dBm
     - -7.7 dBm
   * - fast_hot
     - 16.5 dB
     - -10.3 dBm
     - -9.4 dBm
     - -8.1 dBm
     - -4.6 dBm

The last column is the same target on the schematic of attempt 1 (L_E2 0.15 nH, -40 dBm, window from 10 ns). The first circuit gave -12.6 dBm at tt, -15.8 dBm at slow_cold and -15.1 dBm at fast_cold. Every corner now clears -12 dBm. The fast corners miss the -10 dBm aim by up to 1.8 dB, because L_E2 was lowered from 0.15 to 0.09 nH to hold the gain at slow_hot, which leaves Q2 less feedback and loads the inter-stage network with a lower, less linear input. The fast corners also have the most gain ahead of Q2. The IIP3 row of the specification is judged on the model, which is not built yet.

Noise figure
------------

The source resistor of the noise bench is silent, and ``measure/noise.py`` adds its 290 K noise as F = 1 + inoise^2/(4kT0 50 ohm). ngspice 45 reads a resistor's ``temp`` in ``.noise`` as an offset from TNOM, so the earlier source at ``temp=16.85`` sat at 317 K at every corner, and every noise figure read about 0.15 dB high. A matched 6 dB pad runs through ngspice and the script in the tests, at 290 K (6.02 dB) and at 125 C (7.09 dB).

Output match
------------

S22 is not a gate. It is -2.2 to -3.2 dB at its worst in the band over the corners (extracted, the ``signoff run`` below). A series coil at the output (0.1 to 0.4 nH) and other values of Lp2 and Cout were run on the extracted slow_hot netlist. Each one that improved S22 cost S21, so none was kept.

Convergence
-----------

A failed operating point gave 'singular matrix' in some mismatch samples at slow_hot, first in the self-heated HBTs of Q2 and then, on the extracted cores, in the mirror's shorted dummy units. A ``.nodeset`` on the PTAT core alone did not prevent it, and neither did 1 Tohm shunts alone. Every bench that simulates the whole amplifier now sets a guess at every bias node and starts the operating point in gmin stepping (``noopiter``) with 1 Tohm shunts. No run of ``sparam``, ``noise``, ``startup`` or ``dc`` over the corners and the 40 samples shows the message, and the scripts still fail on it.

Crossings
---------

``make crossings`` runs every bench once at six crossings that the specification's ranges allow, on the extracted cores. The PTAT core has no bench of its own and is covered by ``startup`` and ``dc``.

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
     - 12.5 dB
     - -18.7 dB
     - 4.30 dB
     - 0.08 %
     - 1.09 V
     - -1.4 %
   * - ff, bcs, 1.4 V, 125 C
     - 12.8 dB
     - -22.4 dB
     - 4.85 dB
     - 0.03 %
     - 0.78 V
     - -2.4 %
   * - ss devices, bcs passives, 1.4 V, 125 C
     - 11.1 dB
     - -19.1 dB
     - 5.80 dB
     - 0.06 %
     - 0.81 V
     - -3.4 %
   * - ss devices, bcs passives, 1.4 V, -40 C
     - 12.1 dB
     - -21.6 dB
     - 4.12 dB
     - 0.04 %
     - 0.93 V
     - -4.0 %
   * - ff devices, wcs passives, 1.6 V, -40 C
     - 13.9 dB
     - -24.8 dB
     - 3.54 dB
     - 0.16 %
     - 1.09 V
     - -1.1 %
   * - ff devices, wcs passives, 1.6 V, 125 C
     - 13.3 dB
     - -25.0 dB
     - 5.03 dB
     - 0.00 %
     - 0.92 V
     - 0.7 %

K stays above 71 and delta under 0.67 at every crossing. Every row holds at each crossing, so none became a row of its own. Q2's mirror ratio error reaches -4.0 % with slow devices and fast passives, beyond the plan's 3 %, because Q2's collector-base junction is forward biased by 0.40 V there while its references sit at one Vbe. The gain row still has 2 dB of room at that crossing, so this is recorded and not mended.

Q2's collector-base junction is forward biased at every corner (-0.18 V at tt and -0.38 V at slow_cold on the schematic), because Q2's collector sits one Vbe below VCC. This is the plan's stack and is within the soft region of the HBT. ``dc`` prints ``vcb_q2_v`` at every corner.

Layout
------

Each of ``cb_core``, ``cascode_core`` and ``bias_mirror`` is one Magic Tcl script under ``layout/``, and ``make layout`` writes the GDS under ``build/gds``. The HBTs are the kit's npn13G2 cell, and the rppd, rsil and cap_cmim come from Magic's generators. ``layout/add_extblock.py`` adds the EXTBlock layer over each rppd body, which Magic leaves out and without which LVS sees no resistor. Q1's six units and Q2's eight units each sit side by side on one emitter strap, and each Q3 unit sits straight above its Q2 unit. The mirror's four reference units sit in one row with a dummy at both ends (D QR1a QR1b QR2a QR2b D). The coil and RF pins are on TopMetal2 at the core edges.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Core
     - Area
     - Extracted wiring against the wire loads it replaced
   * - ``cb_core``
     - 4408 um2
     - 105 fF in all. col 10.7 fF, rfin 9.8 fF and lp1 6.7 fF against 5 fF each. base 25.6 fF (5 fF) and drop 20.6 fF (2 fF) are grounded at RF by C_b1 and C_dec1.
   * - ``cascode_core``
     - 15536 um2
     - 236 fF in all. e2 26.7 fF, base2 21.4 fF, col3 21.0 fF and mid 20.4 fF against 5 fF each. ls2 4.8, lp2 5.3 and rfout 3.4 fF are under the estimate. base3 26.6 fF is grounded by C_b3.
   * - ``bias_mirror``
     - 17694 um2
     - 163 fF in all, mostly on the emitter and ground sheets. Every net sits behind a 10 pF filter or a reference, so no RF figure moves.

The extractions come from ``signoff extract signoff/CORE.toml CORE``. The plan's 5 fF estimate held for the coil pins, but the collector and emitter nets of the RF rows came out four to six times higher, and that is what cost the gain of attempt 2.

Design failures
---------------

Start-up too weak
   The first start-up had two stacked 1 um NMOS devices, and its release tripped at 5 % of the core current. The core came on only after VCC had reached full supply, so the bias error at 1.2 us was 97 % at tt. The start-up is now one 2/0.5 um NMOS, and the release trips at about half the core current.

Q2's base gain not printed
   ``ac lin 2 31G 36G`` gives a single row in ngspice 45. ``sparam`` sweeps 11 points and takes the 31 and 36 GHz points.

Mirror left at the old coil
   When Le moved from 1.0 to 1.2 nH, the mirror kept the DC resistance of a 1.0 nH coil, and Ic1 read 2.2 % low. Each reference emitter resistor is now stated against its coil, and moved with L_E2 in this release.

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
