Design notes
============

These notes keep the sizes that differ from the plan, each design failure with its cause and fix, and the runs outside CI. Every figure names the run that made it. All of them come from the schematic, because no core is drawn yet.

Sizes
-----

The collector currents, unit counts and the 0.50 V drop of Q1 are as planned. The plan left the coils open, and they were set at tt by S21 and S11 from the ``sparam`` bench.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Part
     - Value
     - Reason
   * - Le
     - 1.2 nH
     - Tunes out Q1's emitter capacitance in the band, and feeds Q1's DC to ground
   * - Lp1
     - 2.0 nH
     - Peaks stage 1 at the top of the band, so Q2's base gain rises from 31 to 36 GHz
   * - Ls
     - 1.6 nH
     - Series coil between the stages
   * - L_E2
     - 0.18 nH
     - gm2·ω·L_E2 = 4.0 at 31 GHz
   * - Lp2
     - 0.42 nH
     - Output peaking, with Cout (81 fF) as the output match
   * - R_S1, R_S2 with C_B1, C_B2
     - 1.0 kΩ, 10 pF
     - Filter the reference noise with a 10 ns time constant, well under the 44 ns settling rule. The base resistors of the references include R_S, so the base drops still match.
   * - C_dec2, R_damp, C_damp
     - 2.0 pF, 10 Ω, 6.0 pF
     - Bypass VCC beside R2 (design review case 10). R_damp damps the bypass against the 0.2 nH supply feed.
   * - C_H, C_N
     - 1.5 pF, 1.0 pF
     - Hold the PMOS gates to VCC through supply steps, and set the dominant pole of the PTAT loop at nb
   * - PMOS outputs
     - 6.93 and 15 units
     - 0.173 mA and 0.375 mA from a 25 µA unit

The 20 pH ground returns are placed in the stage files rather than the top file, because each bypass capacitor needs a return of its own (design review case 11). The top file keeps the wire loads of the nets between the blocks.

The rppd mirror resistors are given in ohms by their length, less 3.5 Ω of contacts for the wide emitter resistors. The mirror's coil resistances follow the coil model (``rcoil1`` = 11.687 Ω for 1.2 nH, ``rcoil2`` = 1.753 Ω for 0.18 nH).

With these sizes the budgets hold at tt. ``signoff sim signoff/truka.toml dc --corner tt`` of 2026-12-22 gives 6.11 mW against the planned 6.2 mW, Ic1 = 0.522 mA and Ic2 = 2.94 mA.

Design failures
---------------

Start-up too weak
   The first start-up had two stacked 1 µm NMOS devices, and its release tripped at 5 % of the core current. At low supply the stack hardly conducted, and the release then switched it off with the core in a weak state. The core came on only after VCC had reached full supply, so the bias error at 1.2 µs was 97 % at tt and 99.999 % at slow_cold in the first ``signoff run``. The start-up is now one 2/0.5 µm NMOS, and the release trips at about half the core current. The core reaches half current by VCC = 0.9 V, and the worst error over the five corners is 0.033 % (slow_hot) in the ``signoff run signoff/truka.toml`` of 2026-12-22.

Q2's base gain not printed
   ``ac lin 2 31G 36G`` gives a single row in ngspice 45, so indexing the second point failed and the whole ``sparam`` bench erred. It now sweeps 11 points in 1 GHz steps and takes the 31 and 36 GHz points.

Mirror left at the old coil
   When Le moved from 1.0 to 1.2 nH, the mirror kept the DC resistance of a 1.0 nH coil (9.74 Ω), and Q1's emitter current read 2.2 % low at tt. ``rcoil1`` is now 11.687 Ω, and Ic1 is 0.3 % high.

Emitter current read as collector current
   ``dc`` first took Ic1 and Ic2 from the emitter coils, which carry the base current too, so both read about 0.13 % high. Ic1 is now the current in Lp1, which is Q1's whole collector current because Cc blocks the path to Q2, and Ic2 is the sum of Q2's eight collector currents. The error is small beside the 3 % target, but the figure now measures what its name says. ``startup`` still uses the emitter coils, because its error is a ratio of the same current in two runs.

Live reference precharging the ramp
   A ``.ic`` for the live run of ``startup`` also held the core's nodes at their live voltages at time zero of the ramp, because ngspice applies ``.ic`` to every transient of a deck. A scratch deck showed a node at 0.7 V at time zero. The live run is now found with ``.nodeset``, and the bench prints ``core_start_max_v``, the largest core node voltage at the start of the ramp. It is below 2 nV at every corner.

Open at the corners
-------------------

The ``signoff run signoff/truka.toml`` of 2026-12-22 gives these misses, which stand in ``signoff/pending``.

* S21 is 8.94 dB at slow_hot, and 12.0 dB at slow_cold. At slow_hot the gain falls at the top of the band (13.7 dB at 31 GHz, 8.94 dB at 36 GHz), as the HBTs slow down when hot.
* The stretch rows miss at slow_hot: NF 5.92 dB against 5 dB, and flatness 4.8 dB against 1.5 dB.
* Ic1 and Ic2 follow R_P's corner. At ss with wcs resistors they are 7 % and 11 % low, and at ff with bcs resistors 19 % high (1.6 V, 125 C), against the plan's 3 %. At tt, 1.6 V and 125 C, Ic1 is 3.7 % high.
* Q1's Vce is 1.198 V at fast_cold (1.6 V, -40 C) from ``signoff sim signoff/truka.toml dc --corner fast_cold``. The breakdown row is judged at 1.6 V and 125 C, where the worst is 0.90 V, so no row fails, but the margin at the cold end is gone.

Two-tone transient
------------------

``make iip3-transient`` runs the whole amplifier in transistors with two tones at 31.000 and 31.050 GHz, each at -50 dBm and at -40 dBm of available power. The script reads the available power from the source's open-circuit voltage and the delivered power at the 50 ohm load, and takes IIP3 from the tones and the third-order products over one 20 ns period of the spacing.

The figures below come from ``make iip3-transient`` of 2026-12-22, which ran ``signoff sim benches/iip3_transient.toml iip3 --corner CORNER`` for each corner. The two levels agree within 0.3 dB, so both are in the small-signal region.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Gain at 31 GHz
     - IIP3 at -50 dBm
     - IIP3 at -40 dBm
   * - tt
     - 15.8 dB
     - -12.6 dBm
     - -12.8 dBm
   * - slow_cold
     - 14.9 dB
     - -15.8 dBm
     - -16.0 dBm
   * - fast_cold
     - 17.2 dB
     - -15.1 dBm
     - -15.1 dBm

The transistor-level IIP3 falls under the specification's -12 dBm at all three corners, by 0.6 dB at tt and by 3.8 dB at slow_cold. Review finding 5 is therefore real on the schematic. The IIP3 row is judged on the model, which is not built yet, and the gain ahead of Q2 and Q2's linearity must be reworked before that row can be met.
