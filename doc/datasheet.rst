Truka datasheet
===============

Truka is a low-noise amplifier IP for the receive channel of a 26 to 36 GHz transceiver on IHP SG13G2. A common-base npn13G2 stage presents an input resistance of about 1/gm, so the match holds over the whole band and does not depend on the load. A cascode with an emitter coil gives the rest of the gain. Both stages have shunt peaking, one series coil joins them, and a PTAT core sets every collector current through a base-bias mirror, so gm and the match hold from -40 to 125 C. The amplifier runs from one supply of 1.4 to 1.6 V and draws 5.49 mA at 1.5 V and 27 C. An enable input, ``en``, powers it down to about 5 uA and wakes it within 500 ns.

The coils are lumped models with a Q of 10 and sit outside the drawn cores. You must place them, and the 20 pH ground returns that the stages assume, in your own floor plan.

There is no logic in this release, so there is no logic testbench and no OpenROAD flow. ``en`` and the gain-step control, ``gain_low``, are static inputs at supply level with no logic behind them.

Sources of the figures
----------------------

Each figure gives its source:

* **extracted**: the transistors of all four cores (``cb_core``, ``cascode_core``, ``bias_mirror`` and ``ptat_core``) from their drawn layouts after capacitance-only extraction, with the coils, the ground returns and the wire loads between the blocks as schematics.
* **model**: the real-number SystemVerilog model, ``model/truka_lna.sv``, run by the ``model`` bench on parameters that the same bench takes from the extracted blocks at the same corner.
* **transient**: ``make iip3-transient`` and ``make p1db``, transistor-level transients outside CI. On this circuit they ran on the schematic cores. The older two-tone table names its own cores.

Unless a row says otherwise, the figures come from ``signoff sim signoff/truka.toml sparam noise dc model startup powerdown`` of 2026-12-24 on the sources of commit c03c26b, with all four cores extracted at every corner and 20 mismatch samples at tt and at slow_hot. ``signoff sim`` judges every row but is not a sign-off. Every row of that run is met except ``iip3_low_gain`` and the two stretch rows. The run covers the circuit after the coils and Cout were retuned for the gain switch's load (Lp1 1.35 nH, Ls 0.85 nH, Lp2 0.31 nH, L_E2 0.055 nH and Cout 56 fF, with Le at 1.2 nH and Cc at 0.34 pF). It does not include the toggle of ``gain_low``, whose figures come from ``signoff run signoff/truka.toml`` of 2026-12-23 on commit fd30475, with the same step hardware and the coils before the retune. Figures that this run does not give name their own run where they appear.

Specification
-------------

The corners are tt (1.5 V, 27 C), slow_cold and slow_hot (ss, with resistors, capacitors and HBTs at wcs, 1.4 V, at -40 and 125 C), and fast_cold and fast_hot (ff, bcs, 1.6 V, at -40 and 125 C). "Worst" is the worst of the five corners, or of the condition that the row names.

.. list-table::
   :header-rows: 1
   :widths: 30 12 13 22 23

   * - Figure
     - Limit
     - Typical (tt)
     - Worst
     - Source
   * - S21, least from 26 to 36 GHz
     - ≥ 10 dB
     - 13.2 dB
     - 11.2 dB (slow_hot)
     - extracted
   * - S11, greatest from 26 to 36 GHz
     - ≤ -7 dB
     - -24.4 dB
     - -16.7 dB (fast_hot)
     - extracted
   * - Noise figure, band average, source at 290 K
     - ≤ 6.5 dB
     - 4.49 dB
     - 6.15 dB (slow_hot)
     - extracted
   * - Rollett K, least from 1 to 80 GHz
     - > 1
     - 22
     - 19 (fast_cold)
     - extracted
   * - abs(delta), greatest from 1 to 80 GHz
     - < 1
     - 0.66
     - 0.67 (fast_hot)
     - extracted
   * - Bias error 200 ns after a 1 µs supply ramp
     - ≤ 2 %
     - 0.41 %
     - 0.41 % (tt)
     - extracted
   * - Vce of any HBT at 1.6 V and 125 C, at the operating point with no input signal
     - ≤ 1.2 V
     - 0.94 V
     - 0.96 V (slow corners)
     - extracted
   * - Vce of any HBT over a supply ramp with ``en`` low, a wake-up through ``en`` and a power-down, 1.6 V, -40 and 125 C (project row)
     - ≤ 1.2 V
     - 1.15 V
     - 1.15 V (fast corners, 125 C)
     - extracted
   * - Supply power at 1.5 V and 27 C
     - ≤ 9 mW
     - 8.24 mW
     -
     - extracted
   * - IIP3 at 31 GHz, tones 50 MHz apart
     - ≥ -12 dBm
     - -8.0 dBm
     - -10.9 dBm (slow_cold)
     - model
   * - Model S21 less transistor S21 at 31 GHz
     - ≤ 1 dB
     - 0.09 dB
     - 0.17 dB (fast_hot)
     - model and extracted
   * - S21 over 20 mismatch samples at tt and slow_hot
     - ≥ 10 dB
     - 12.72 dB
     - 10.78 dB (slow_hot, sample 10)
     - extracted
   * - S11 over 20 mismatch samples at tt and slow_hot
     - ≤ -7 dB
     - -19.0 dB
     - -17.6 dB (slow_hot, sample 4)
     - extracted
   * - S21 over 20 mismatch samples, mean less three sigma (project row)
     - ≥ 10 dB
     - 12.48 dB
     - 10.41 dB (slow_hot)
     - extracted
   * - Vce of any HBT at 1.6 V and -40 C (project row)
     - ≤ 1.15 V
     - 1.09 V
     - 1.09 V (slow corners)
     - extracted
   * - Q1's collector-base voltage at 1.4 V and 125 C (project row)
     - ≥ 0 V
     - 0.09 V
     - 0.07 V (fast corners)
     - extracted
   * - Rollett K, least from 80 to 300 GHz (project row)
     - ≥ 1
     - 1997
     - 1382 (fast_cold)
     - extracted
   * - Supply current with ``en`` low, 1.6 V (project row)
     - ≤ 10 uA
     - 4.75 uA
     - 5.36 uA (fast_cold)
     - extracted
   * - Supply current 1 us after ``en`` falls, 1.6 V (project row)
     - ≤ 10 uA
     - 4.72 uA
     - 5.34 uA (fast_cold)
     - extracted
   * - Vce of any HBT with ``en`` low, 1.6 V, -40 and 125 C (project row)
     - ≤ 1.2 V
     - 1.02 V
     - 1.03 V (slow corners, -40 C)
     - extracted
   * - Any thin-oxide terminal pair, ``en`` and ``gain_low`` transitions and a 1 us supply ramp, 1.6 V (project row)
     - ≤ 1.2 V
     - 1.14 V
     - 1.14 V (fast_cold)
     - extracted
   * - Bias error 500 ns after ``en`` rises (project row)
     - ≤ 2 %
     - 0.05 %
     - 0.51 % (slow_hot)
     - extracted
   * - Noise figure, stretch
     - ≤ 5 dB
     - 4.49 dB
     - 6.15 dB (slow_hot), missed
     - extracted
   * - Gain flatness from 26 to 36 GHz, stretch
     - ≤ 1.5 dB
     - 3.55 dB
     - 4.25 dB (fast_cold), missed
     - extracted

Every Vce row holds with no input signal. An input past the high-gain compression point carries Q3 over 1.2 V at 1.6 V and 125 C, and the largest safe input level is not yet given (see "Gain step").

The amplifier is unconditionally stable from 1 to 300 GHz at every corner. The project's row above 80 GHz guards a cascode instability that R_stop, 22 ohm in series with Q3's base capacitor, mends. The two stretch rows are not met. The noise figure exceeds 5 dB only at slow_hot, where every internal source scales with temperature and the base resistances are at their wcs values. The gain is least at 26 GHz at every corner and peaks between 32 and 34 GHz, so the flatness is set by the slope of the inter-stage resonance.

Ports
-----

The amplifier is the subcircuit ``truka_lna rfin rfout vcc gnd en gain_low`` in ``circuit/truka_lna.spice``. The DC levels are at tt. The run does not record ``rfin``'s level, so its 7 mV comes from the run of the power-down release, which had the same Le and Q1 current.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - DC level
     - Use
   * - ``rfin``
     - 7 mV
     - 50 ohm input at Q1's emitter. Le returns it to ground, so you must couple the source through a capacitor (the testbenches use 100 pF).
   * - ``rfout``
     - none
     - Output through Cout (56 fF). It is AC coupled inside the amplifier and is characterised into 50 ohm.
   * - ``vcc``
     - 1.4 to 1.6 V
     - Supply. The testbenches feed it through 0.2 nH, and the amplifier bypasses it on its own ``C_dec2``.
   * - ``gnd``
     - 0 V
     - Ground and substrate.
   * - ``en``
     - VCC or 0 V
     - Enable. High (at least VCC - 0.15 V) runs the amplifier, low (at most 0.15 V) powers it down. It drives only thick-oxide gates in the PTAT core and the cascode core. The testbenches drive it through 1 kohm with 100 ps edges.
   * - ``gain_low``
     - VCC or 0 V
     - Gain step. High (at least VCC - 0.15 V) takes 8.5 to 10 dB at 31 GHz off the gain ahead of Q2, less toward 26 GHz and more toward 36 GHz (see "Gain step"), low (at most 0.15 V) gives the full gain. It has no effect while ``en`` is low. It drives only thick-oxide gates in the input core, and the testbenches drive it like ``en``.

Operating conditions and supply current
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply
     - 1.4 to 1.6 V
   * - Temperature
     - -40 to 125 C
   * - Supply ramp
     - From 0 V to its level over 100 ns or longer, with ``en`` low or tied to the supply
   * - Supply current
     - 5.49 mA at 1.5 V and 27 C (8.24 mW). From 4.08 mA (slow, 1.6 V, -40 C) to 8.81 mA (fast, 1.6 V, 125 C), because the PTAT currents track the absolute temperature.
   * - Supply current in power-down
     - 3.66 to 5.36 uA (see "Power-down")
   * - Collector currents at tt
     - Q1 0.62 mA, Q2 and Q3 3.24 mA

The supply currents at the other conditions come from ``dc`` in the run above, at 1.6 V and -40 C and at 1.6 V and 125 C.

The Vce and thin-oxide rows hold only for a supply that rises no faster than the ramp above. CI's benches ramp the supply over 1 us. Ramps of 100 ns, with ``en`` tied to the supply through 1 kohm and with ``en`` low, held both rows at every corner at 1.6 V, -40 and 125 C, with the largest Vce at 1.19 V (Q3, fast process, -40 C, ``en`` low) and the largest thin-oxide voltage at 1.12 V. A 30 ns ramp carries MO1 in the PTAT core over 1.2 V from drain to source at 125 C (1.25 V), and a 10 ns ramp also carries Q3 over 1.2 V collector-emitter at -40 C (1.22 V). These ramps ran outside CI on the extracted cores of commit c03c26b.

Power-down
----------

With ``en`` low, a thick-oxide header opens the PTAT core's supply, weak clamps hold the core's nodes and both mirror inputs at ground, and thick-oxide headers open Q1's collector divider and Q3's base resistor at VCC. Q3's base is held at 8/11 of VCC by a resistive divider, with 4.1 pF from VCC that carries it along a supply ramp, so no HBT stands off more than 1.2 V. That divider draws almost all of the off current. At wake-up the core's supply ramps over about 70 ns, so that no thin-oxide device sees more than 1.2 V, and the mirror filters charge from empty. Q1's divider header closes only once the mirror reports that vb1 has caught up with ip1, 110 to 230 ns after ``en`` rises, so that Ic1 flows before Q1's collector is lifted. A bleeder of 2 to 7 uA on Q2's collector, on while ``en`` is high, keeps Q3 conducting before Q2's current arrives.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 30

   * - Figure
     - Limit
     - tt
     - Worst
   * - Supply current with ``en`` low, 1.6 V
     - ≤ 10 uA
     - 4.75 uA
     - 5.36 uA (fast_cold)
   * - Supply current 1 us after ``en`` falls, 1.6 V
     - ≤ 10 uA
     - 4.72 uA
     - 5.34 uA (fast_cold)
   * - Largest error of Ic1, Ic2 and the PTAT current 500 ns after ``en`` rises
     - ≤ 2 %
     - 0.05 %
     - 0.51 % (slow_hot)
   * - The same, 200 ns after ``en`` rises (not gated)
     - aim 2 %
     - 3.6 %
     - 101 % (slow_cold)
   * - Time for Ic1 to come within 2 % after ``en`` rises, from a power-down that began at the supply ramp, slow_cold
     -
     -
     - 227 ns
   * - Largest Vce of any HBT with ``en`` low, 1.6 V, -40 and 125 C
     - ≤ 1.2 V
     - 1.02 V
     - 1.03 V (Q3, slow corners, -40 C)
   * - Largest Vce of any HBT over the supply ramp with ``en`` low, the wake-up and the power-down, 1.6 V, -40 and 125 C
     - ≤ 1.2 V
     - 1.15 V
     - 1.15 V (Q2 at the power-down, fast corners, 125 C)
   * - Largest gate-source, gate-drain or drain-source voltage of any thin-oxide MOS, ``en`` and ``gain_low`` transitions and a 1 us supply ramp, 1.6 V
     - ≤ 1.2 V
     - 1.14 V
     - 1.14 V (M_SW, fast_cold)

Every figure is extracted, from ``powerdown`` in the run above. The bench ramps the supply with ``en`` low, raises ``en`` at 4 us and lowers it at 6 us, through 1 kohm with 100 ps edges, and compares the currents with a run that starts live at full supply. It also raises ``gain_low`` from 4.8 to 5.4 us with ``en`` high and from 6.5 to 7.5 us with ``en`` low, so the thin-oxide row covers the gain switch (M_SW) in both states. The wake-up rows run at each corner's own supply, the others at 1.6 V. The time to 2 % at slow_cold comes from the same run's data. A wake-up soon after a power-down from operation is slower at slow_cold: with ``en`` raised again 2 us after it fell, Ic1 came within 2 % 277 ns after ``en`` rose, and its error at 500 ns was 0.10 %. At the other four corners the two histories agree within 15 ns (a trial of the same bench with a second wake-up, outside CI, on the extracted cores of commit c03c26b). The 500 ns row holds in both cases.

Gain step
---------

With ``gain_low`` high a shunt of 0.2 pF and a 12 um switch pulls down Q1's collector, so the gain falls ahead of Q2 and the input match holds. The switch's gate level is 5/7 of VCC, so its thin oxide stays under 1.2 V. Every figure below comes from the run above, except the toggle time. That comes from ``gain_toggle`` in ``signoff run signoff/truka.toml`` of 2026-12-23 on commit fd30475, whose step hardware is the same and whose coils are those before the retune. There the output settled in 3.9 to 12.6 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 30

   * - Figure
     - Limit
     - tt
     - Worst
   * - Step, high-gain less low-gain S21 at 31 GHz
     - 8 to 12 dB
     - 9.80 dB
     - 8.50 dB (fast_hot), 9.98 dB (slow_cold)
   * - S11 with ``gain_low`` high, greatest from 26 to 36 GHz
     - ≤ -7 dB
     - -26.3 dB
     - -18.6 dB (fast_hot)
   * - K and delta with ``gain_low`` high, 1 to 300 GHz
     - K > 1, delta < 1
     - 617, 0.73
     - 451 (slow_hot), 0.77 (fast_cold)
   * - IIP3 with ``gain_low`` high at 31 GHz (model)
     - ≥ -6 dBm
     - -5.81 dBm
     - -8.64 dBm (slow_cold), not met
   * - Noise figure with ``gain_low`` high, band average (not gated)
     -
     - 10.27 dB
     - 11.28 dB (slow_hot)
   * - S21 with ``gain_low`` high at 31 GHz (not gated)
     -
     - 6.53 dB
     - 4.41 dB (slow_hot)
   * - S22 with ``gain_low`` high, greatest from 26 to 36 GHz (not gated)
     -
     - -3.62 dB
     - -3.31 dB (slow_cold)
   * - Output within 1 dB of its final level after ``gain_low`` toggles, -40 dBm at 31 GHz (commit fd30475, coils before the retune)
     - ≤ 100 ns
     - 6.3 ns
     - 12.6 ns (slow_cold), tt, slow_cold and fast_hot only

The step is set by the shunt's reactance against the collector's impedance, so it is smaller toward 26 GHz (4.8 to 5.6 dB over the corners) and larger toward 36 GHz (11.2 to 14.3 dB). At the crossing of fast process, 1.4 V and 125 C it is 7.94 dB at 31 GHz, under the project's 8 dB row (``signoff sim signoff/truka.toml sparam --corner fast_hot --at vdd=1.4`` on commit c03c26b, extracted). The corners themselves hold the row.

The IIP3 of the low-gain mode misses its row at slow_cold and fast_cold (-7.50 dBm), and the row stands in ``signoff/pending``. The model shows that Q1 and its second-order interaction with Q2 set these products, and a step at Q1's collector does not lower them. In the high-gain mode S21 at slow_hot is 11.19 dB and the noise figure there is 6.15 dB, against 11.88 dB and 5.78 dB in the run of the power-down release, before the step. That is 0.69 dB of S21 and 0.37 dB of noise figure, against a budget of 0.2 and 0.1 dB. Before the retune, the ``signoff run`` on commit fd30475 gave 10.83 dB and 6.16 dB there.

The model's S21 lies within 0.17 dB of the transistors at 31 GHz in the high-gain mode and within 0.10 dB in the low-gain mode at every corner. In both modes the model's IIP3 lies within 1.5 dB of the transistor two-tone at -40 dBm on the schematic cores ("Two-tone intercept" below).

The input compression point comes from ``make p1db``, a one-tone transient at 31 GHz stepped in power outside CI. It ran as ``signoff sim benches/p1db.toml p1db --schematic`` of 2026-12-23 on the circuits of commit 7ba50b2, on the schematic cores, at tt and slow_cold:

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB, high gain
     - Small-signal gain, high gain
     - P1dB, low gain
     - Small-signal gain, low gain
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

Neither mode expands before it compresses. Past the high-gain compression point Q3 passes 1.2 V collector-emitter at 1.6 V and 125 C: a one-tone transient of -14 dBm available at 31 GHz, outside CI on the extracted cores of commit c03c26b, put Q3's peak at 1.32 V at tt and 1.59 V at fast_hot over its last 10 ns, within 4 mV of its peak over the 10 ns before, so the bias had settled. The transient printed no other bias node. The Vce rows hold with no input signal, and the largest safe input level is not yet given. The sweep's windows came one point short in one tran of each run, and ngspice warned of it, so signoff counted both runs as failed. At slow_cold that slip put one low-gain point over the script's drift bound, and its low-gain figure was read with the bound at 0.05 dB (design notes, "Gain step"). The bench has since been mended and has not run again.

S-parameters and noise
----------------------

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - S21, least
     - S11, greatest
     - S12, greatest
     - S22, greatest
     - Noise figure
   * - tt
     - 13.21 dB
     - -24.38 dB
     - -55.2 dB
     - -2.84 dB
     - 4.49 dB
   * - slow_cold
     - 12.46 dB
     - -23.39 dB
     - -53.9 dB
     - -2.48 dB
     - 4.37 dB
   * - slow_hot
     - 11.19 dB
     - -20.99 dB
     - -53.1 dB
     - -2.93 dB
     - 6.15 dB
   * - fast_hot
     - 14.23 dB
     - -16.69 dB
     - -56.8 dB
     - -3.56 dB
     - 4.66 dB
   * - fast_cold
     - 14.52 dB
     - -19.10 dB
     - -57.6 dB
     - -3.38 dB
     - 3.28 dB

Each figure is the worst from 26 to 36 GHz (extracted, the run above), and the noise figure is the band average. The output is poorly matched, so the gain you see depends on the input of the next stage. Use the Touchstone files below in your system simulation.

.. image:: datasheet_s21.png

.. image:: datasheet_s11.png

.. image:: datasheet_nf.png

.. image:: datasheet_k.png

The curves come from ``make datasheet`` of 2026-12-24 on commit c03c26b, which runs ``sparam``, ``noise`` and ``model`` at the five corners on the extracted cores into ``build/datasheet`` and plots them with ``doc/plots.py``. Its S-parameters, noise figures and model figures are the same as those of the run above. The dashed curves are the model's, and K runs from 1 to 300 GHz. The model's S21 lies within 0.17 dB of the transistors at 31 GHz at every corner. Its noise figure reads 0.35 to 0.57 dB under ``.noise``, because it carries the shot noise of each device and its base resistance but not the thermal noise of the emitter and collector resistances. The model's noise is printed for comparison only, and no row is judged on it.

To simulate Truka in a system, run ``make touchstone``. It writes each corner's S-parameters from 1 to 80 GHz, on the extracted cores, to ``build/touchstone/truka_CORNER.s2p``. These files are not kept in the repository.

Two-tone intercept
------------------

The IIP3 row is judged on the model. It drives two tones of -40 dBm each at 31.000 and 31.050 GHz and carries the second-order products at 50 MHz and 62 GHz through the network, with the junction temperature in the loop at 50 MHz, before it forms the third-order products. ``iip3_cubic_dbm`` keeps only the third-order terms of each device.

On the circuit of this datasheet the model gives these figures in the high-gain mode:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - Model
     - Cubic terms only
   * - tt
     - -8.0 dBm
     - -5.2 dBm
   * - slow_cold
     - -10.9 dBm
     - -6.9 dBm
   * - fast_cold
     - -9.5 dBm
     - -7.5 dBm
   * - slow_hot
     - -6.4 dBm
     - -3.2 dBm
   * - fast_hot
     - -4.2 dBm
     - -1.9 dBm

The transistor two-tone of ``make iip3-transient`` is the model's held-out check. It reads the products over 120 to 140 ns at -40 and -30 dBm a tone. The model's figure is the small-signal limit, so the difference is taken against the -40 dBm level. On this circuit both ran on the schematic cores, ``signoff sim benches/iip3_transient.toml iip3 --schematic`` and ``signoff sim signoff/truka.toml model --schematic`` of 2026-12-23 on the circuits of commit 7ba50b2. The two-tone has not run on the extracted cores of this circuit.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 14 14 14 20

   * - Corner
     - Mode
     - Model
     - Transient, -40 dBm
     - Transient, -30 dBm
     - Model less transient (-40 dBm)
     - Stage 1 alone, transient (-30 dBm)
   * - tt
     - high gain
     - -8.15 dBm
     - -8.02 dBm
     - -7.97 dBm
     - -0.13 dB
     - -3.57 dBm
   * - slow_cold
     - high gain
     - -10.72 dBm
     - -10.45 dBm
     - -10.30 dBm
     - -0.27 dB
     - -5.86 dBm
   * - fast_cold
     - high gain
     - -10.42 dBm
     - -10.33 dBm
     - -10.18 dBm
     - -0.09 dB
     - -6.28 dBm
   * - slow_hot
     - high gain
     - -5.69 dBm
     - -6.29 dBm
     - -6.34 dBm
     - +0.60 dB
     - -2.14 dBm
   * - fast_hot
     - high gain
     - -4.87 dBm
     - -6.11 dBm
     - -7.17 dBm
     - +1.24 dB
     - -3.77 dBm
   * - tt
     - low gain
     - -5.67 dBm
     - -4.58 dBm
     - -4.41 dBm
     - -1.09 dB
     - -1.64 dBm
   * - slow_cold
     - low gain
     - -8.61 dBm
     - -7.81 dBm
     - -7.54 dBm
     - -0.80 dB
     - -3.69 dBm
   * - fast_cold
     - low gain
     - -7.09 dBm
     - -6.40 dBm
     - no figure
     - -0.69 dB
     - -4.34 dBm (at -40 dBm)

At -40 dBm the model lies within 1.5 dB of the transistors at every corner in both modes. At fast_hot the transistors' two levels differ by 1.06 dB, and at -30 dBm the model reads 2.30 dB over them there. The design notes trace that difference to Q3's base-collector charge, which the model leaves out. In the low-gain mode the model reads 0.7 to 1.1 dB under the transistors. The -30 dBm level of the low-gain mode at fast_cold stopped with a convergence failure at its start and gave no figure.

The table below compares the model and the transistors on older circuits, with the cores extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Model
     - Cubic terms only
     - Transient, -40 dBm
     - Transient, -30 dBm
     - Model less transient (-40 dBm)
     - Stage 1 alone, transient
   * - tt
     - -8.5 dBm
     - -4.9 dBm
     - -8.2 dBm
     - -8.5 dBm
     - -0.3 dB
     - -2.1 dBm
   * - slow_cold
     - -11.4 dBm
     - -6.5 dBm
     - -10.9 dBm
     - -11.0 dBm
     - -0.5 dB
     - -3.1 dBm
   * - fast_cold
     - -10.0 dBm
     - -7.2 dBm
     - -9.7 dBm
     - -10.0 dBm
     - -0.3 dB
     - -5.3 dBm
   * - slow_hot
     - -7.1 dBm
     - -2.9 dBm
     - -7.9 dBm
     - -8.6 dBm
     - +0.8 dB
     - -1.8 dBm
   * - fast_hot
     - -4.8 dBm
     - -1.7 dBm
     - -8.9 dBm
     - -9.9 dBm
     - +4.1 dB
     - -3.5 dBm

Every figure in this table describes an older circuit, before the gain step. The model figures come from the run of the power-down release, whose model read within 0.1 dB of the margin release's at every corner. The transient figures come from ``make iip3-transient`` (tt, slow_cold and fast_cold) and ``make iip3-transient IIP3_CORNERS=slow_hot,fast_hot`` of 2026-12-23 on the cores of the margin release, before the power-down hardware. The stage 1 figure is read from the tones and products at Q2's base at -30 dBm.

On those cores, at tt, slow_cold and fast_cold, the model reads 0.3 to 0.5 dB under the transistors. At slow_hot it reads 0.8 dB over them, and at fast_hot 4.1 dB over them, against 1.24 dB on the schematic cores of this circuit. Which of the extraction and the retune moved that difference has not been run apart. At every corner the transistor two-tone on those cores also clears the -12 dBm limit, by 1.0 dB at its worst (slow_cold at -30 dBm).

Mismatch
--------

The mismatch rows draw 20 seeded samples at tt and at slow_hot. Each sample draws every HBT's area factor and every resistor and capacitor of the kit's statistical models.

.. list-table::
   :header-rows: 1
   :widths: 24 10 11 11 11 10 12 11

   * - Figure
     - Corner
     - Least
     - Greatest
     - Mean
     - Sigma
     - Mean less three sigma
     - Limit
   * - S21, least from 26 to 36 GHz
     - tt
     - 12.39 dB
     - 13.88 dB
     - 13.10 dB
     - 0.35 dB
     - 12.06 dB
     - ≥ 10 dB
   * - S21, least from 26 to 36 GHz
     - slow_hot
     - 10.54 dB
     - 11.52 dB
     - 11.01 dB
     - 0.28 dB
     - 10.17 dB
     - ≥ 10 dB
   * - S11, greatest from 26 to 36 GHz
     - tt
     - -27.7 dB
     - -19.7 dB
     - -24.3 dB
     - 2.3 dB
     -
     - ≤ -7 dB
   * - S11, greatest from 26 to 36 GHz
     - slow_hot
     - -24.2 dB
     - -16.5 dB
     - -20.8 dB
     - 1.9 dB
     -
     - ≤ -7 dB

Every sample holds both limits, and the gain's mean less three sigma is held at 10 dB or more by a row of the project's own (``gain_three_sigma``). At slow_hot it has 0.17 dB of margin with the gain step in place. The kit's 10 % area sigma on each HBT sets almost all of the spread. The design notes break it down by source.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 22 18 22 38

   * - Core
     - Area
     - LEF size
     - Picture
   * - ``cb_core``
     - 6621 µm²
     - 101.5 by 65.2 µm
     - ``doc/layout_cb_core.png``
   * - ``cascode_core``
     - 24849 µm²
     - 146.0 by 170.5 µm
     - ``doc/layout_cascode_core.png``
   * - ``bias_mirror``
     - 17694 µm²
     - 122.1 by 145.0 µm
     - ``doc/layout_bias_mirror.png``
   * - ``ptat_core``
     - 15129 µm²
     - 138.7 by 109.0 µm
     - ``doc/layout_ptat_core.png``

The run above does not check layout. Each core's own configuration does: ``signoff run signoff/cascode_core.toml`` and ``signoff run signoff/bias_mirror.toml`` of 2026-12-23 on this release's layout (Cout at 6.1 um a side), and the same for ``cb_core`` and ``ptat_core`` in the sign-off of commit fd30475, whose layouts are unchanged, ended SIGNOFF PASS. Each core is clean in DRC and matches its schematic in LVS, and its LEF abstract, written by ``make layout`` into ``build/lef``, passes signoff's lef check: the core's size, every pin on its own net's metal, and obstructions over everything else. The coils are not part of any core.

.. image:: layout_cb_core.png

.. image:: layout_cascode_core.png

.. image:: layout_bias_mirror.png

.. image:: layout_ptat_core.png
