# Truka

Truka is a 26 to 36 GHz low-noise amplifier for the receive channel of a transceiver on IHP SG13G2. A common-base npn13G2 input stage sets an input resistance of about 1/gm, and a cascode with an emitter coil gives the gain. Both stages have shunt peaking at the collector, and one series coil joins them. A PTAT current core sets every collector current through a base-bias mirror, so gm, the match and the gain hold from -40 to 125 C. The supply is one rail from 1.4 to 1.6 V. Q1's collector load hangs on a divider from VCC, so Q1 keeps its headroom at both ends of the supply and temperature ranges.

```
          VCC ─────┬──────────────────────────┬─────────────┬──────────────┐
                   │                          │             │              │
               R_drop, C_dec1          Lp2 + R2, C_dec2  Q3 base      ptat_core
                   │                          │          (R_b3, C_b3)   │ ip1  │ ip2
               Lp1 + R1                       Q3 ─────────┘             │      │
                   │                          │                       bias_mirror
RFIN ──┬─ Q1 (CB) ─┴─ col ── Ls ── Cc ── Q2 (CE)    Cout ── RFOUT      │ vb1  │ vb2
       │    │                             │                            │      │
       Le   vb1 (R_iso1, C_b1) ◄──────────┼────────────────────────────┘      │
       │                                 L_E2, vb2 (R_iso2) ◄─────────────────┘
      GND
```

## Results

The table gives the run `signoff run signoff/truka.toml` of 2026-12-23 (signoff 1.6c) on the sources of this release, which ended SIGNOFF PASS. The datasheet, `doc/datasheet.rst`, gives every figure with its source, the ports, the two-tone figures, the mismatch spreads and the curves at every corner. In that run `cb_core`, `cascode_core` and `bias_mirror` are simulated from their drawn layouts after capacitance-only extraction, and the PTAT core, the coils, the 20 pH ground returns and the wire loads between the blocks are schematics. signoff labels such a row "on the schematic", because one cell in it (the PTAT core) is not drawn. The worst corner is the one of the five (tt, slow_cold, slow_hot, fast_hot, fast_cold) that gives the worst figure.

| Row | Limit | Extracted, tt | Extracted, worst | Met |
|---|---|---|---|---|
| S21, least from 26 to 36 GHz | ≥ 10 dB | 14.0 dB | 12.0 dB (slow_hot) | yes |
| S11, greatest from 26 to 36 GHz | ≤ -7 dB | -19.0 dB | -14.8 dB (fast_hot) | yes |
| Noise figure, band average | ≤ 6.5 dB | 4.24 dB | 5.78 dB (slow_hot) | yes |
| K, least from 1 to 80 GHz | > 1 | 13 | 10 (fast_cold) | yes |
| Delta, greatest from 1 to 80 GHz | < 1 | 0.66 | 0.67 (fast_hot) | yes |
| Bias error 200 ns after a 1 µs ramp | ≤ 2 % | 0.18 % | 0.24 % (slow_cold) | yes |
| Vce of any HBT at 1.6 V and 125 C | ≤ 1.2 V | 0.94 V | 0.96 V (slow) | yes |
| Supply power at 1.5 V and 27 C | ≤ 9 mW | 8.20 mW | | yes |
| IIP3 at 31 GHz (model) | ≥ -12 dBm | -8.5 dBm | -11.4 dBm (slow_cold) | yes |
| Model S21 less transistor S21 at 31 GHz | ≤ 1 dB | 0.03 dB | 0.20 dB (fast_hot) | yes |
| S21 over 20 mismatch samples at tt and slow_hot | ≥ 10 dB | 12.91 dB | 10.90 dB (slow_hot, sample 18) | yes |
| S11 over 20 mismatch samples at tt and slow_hot | ≤ -7 dB | -16.8 dB | -15.0 dB (slow_hot, sample 18) | yes |
| S21 over 20 mismatch samples, mean less three sigma (project row) | ≥ 10 dB | 12.74 dB | 10.46 dB (slow_hot) | yes |
| K, least from 80 to 300 GHz (project row) | ≥ 1 | 1869 | 1321 (fast_cold) | yes |
| Vce of any HBT at 1.6 V and -40 C (project row) | ≤ 1.15 V | 1.09 V | 1.09 V (slow) | yes |
| Vcb of Q1 at 1.4 V and 125 C (project row) | ≥ 0 V | 0.09 V | 0.08 V (fast) | yes |
| Noise figure, stretch | ≤ 5 dB | 4.24 dB | 5.78 dB (slow_hot) | at every corner but slow_hot |
| Gain flatness, stretch | ≤ 1.5 dB | 3.76 dB | 4.55 dB (fast_cold) | no |

Each drawn core also has its own configuration, `signoff/cb_core.toml`, `signoff/cascode_core.toml` and `signoff/bias_mirror.toml`, which ends SIGNOFF PASS in the same run: zero DRC errors, an LVS match, the extraction, and one row on the core alone. The planted layout fault (a missing via under two Q2 emitters) fails the cascode core's LVS. Of the two planted circuit faults, a start-up device off its gates fails the start-up row, and Q2's emitter wired past its coil (which the model still places) fails the model's agreement row.

The IIP3 row is judged on the real-number model, `model/truka_lna.sv`, which the `model` bench runs in Icarus Verilog on parameters that it takes from the extracted blocks at each corner. The transistor two-tone outside CI (`make iip3-transient`, extracted cores) is the model's held-out check. It gives -8.2 dBm at tt and -10.9 dBm at its worst (slow_cold), within 0.6 dB of the model at tt, slow_cold and fast_cold. At fast_hot the model reads 4.0 dB over the transistors, for a reason not found yet, and the datasheet and the design notes say so.

This release works on margin. The gain at slow_hot held 10 dB in every mismatch sample, but its mean less three sigma was 9.62 dB. The spread was broken down by source in `doc/design_notes.rst`: the kit's 10 % area sigma on each HBT sets almost all of it, through the PTAT core's ΔVbe pair, the mirror ratios and Q1's own units. The pair went from 2 and 16 to 8 and 64 units, and Ic1 rose by a fifth with a stiffer divider at Q1's collector, so that Q1's headroom is unchanged. The mean less three sigma is now 10.46 dB at slow_hot, the project's row `gain_three_sigma` holds it at 10 dB, and the noise figure at slow_hot fell from 6.14 to 5.78 dB, under the plan's 6.0 dB target. The mirror's two dummies had every terminal on ground, which stopped some samples with a singular matrix. Their collectors now sit on the reference collectors, and the grid of solver options that hid the fault is gone. The design notes record every attempt, the runs that show no simulation stopping at other seeds, and every design failure. `doc/design_review.rst` gives the findings of the reviews and the test that covers each. `signoff/pending` is empty: every row of the specification is built and met, except the two stretch rows, which gate nothing.

Truka has no logic in this release, so there is no logic testbench and no OpenROAD flow. The power-down and gain-step controls that will follow are static inputs at supply level.

## Layout

The three cores are drawn by `layout/cb_core.tcl`, `layout/cascode_core.tcl` and `layout/bias_mirror.tcl`. The coils stay outside the cores, and their pins are on TopMetal2 at the core edges.

| Core | Area | Picture |
|---|---|---|
| `cb_core` | 4408 µm² | `doc/layout_cb_core.png` |
| `cascode_core` | 18713 µm² | `doc/layout_cascode_core.png` |
| `bias_mirror` | 17694 µm² | `doc/layout_bias_mirror.png` |

## Setting up and running

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Icarus Verilog (13 was used), Python 3 and `signoff`, the project's sign-off command. Two commands do the rest on a fresh machine:

```
make main     # draw the cores, then S-parameters and noise figure at tt
make test     # tests of the measurement scripts
```

Both first install the Python packages of `requirements.txt` (numpy, scikit-rf, pytest, klayout and matplotlib) into a virtual environment, `build/venv`, made by the `python3` on your path or by `PYTHON=`. That works with an operating system's own Python, which refuses packages outside such an environment (on Debian you need its `python3-venv` package). Every target that runs a bench puts `build/venv/bin` first on the path, so the benches' scripts run there too. Magic, Netgen and KLayout must be on the path. `make layout` draws the three cores with Magic into `build/gds`, and `make snapshots` writes the pictures `doc/layout_*.png` from them. `make sparam`, `make noise`, `make startup`, `make dc` and `make model` run one bench on the extracted cores, at `CORNER=tt` unless you give another corner. `make datasheet` runs `sparam`, `noise` and `model` at the five corners and redraws the datasheet's plots with `doc/plots.py`, and `make touchstone` writes each corner's S-parameters to `build/touchstone/truka_CORNER.s2p`. `make signoff` runs every configuration in `signoff/`, and `.ci/run` runs the two commands above once with the operating system's `/usr/bin/python3` first on the path, then the sign-off, as CI does.

Three targets are not part of CI, and their results are recorded in the design notes:

| Target | What it runs | Time on 8 cores |
|---|---|---|
| `make iip3-transient` | the two-tone transient at tt, slow_cold and fast_cold (`IIP3_CORNERS=` takes others) | about 30 minutes |
| `make breakdown-mismatch` | `dc` over 20 seeded samples at each process, at 1.6 V and 125 C, at 1.6 V and -40 C, and at 1.4 V and 125 C | about 2 minutes |
| `make crossings` | every bench at six crossings of process, passives, supply and temperature | under a minute |

Only the last line SIGNOFF PASS of `signoff run` is signed off. While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN.

The `model` bench compiles `model/network.sv` and `model/truka_lna.sv` with `iverilog -g2012` in its run folder and takes about 40 s a corner. Its parameter file (`parameters.txt`) and its sweep from 1 to 80 GHz (`model_sweep.txt`) stay in that folder.

## Benches

| Bench | Figures | Method |
|---|---|---|
| `sparam` | s21_min_db, s11_max_db, s12_max_db, s22_max_db, flatness_db, k_min, delta_max, k_min_above_80ghz, s22_max_above_80ghz_db, q2_base_gain_31_db, q2_base_gain_36_db | `.sp` from 1 to 80 GHz and from 80 to 300 GHz, written as Touchstone and read with scikit-rf |
| `noise` | nf_avg_db, and the largest device shares at 31 GHz | `.noise` from 26 to 36 GHz with a silent source and load, and the source's 290 K noise added in the script |
| `startup` | settle_error_pct, ip1_settle_us, ip2_settle_us, core_start_max_v | supply ramp from 0 V over 1 µs, held at 1.2 µs against a second transient started live at full supply |
| `dc` | vce_max_v, power_mw, ic1_ma, ic2_ma, mirror1_error_pct, mirror2_error_pct, vcb_q1_v, vcb_q2_v, vcb_q3_v, vref_ip1, vref_ip2, vsd_min_v | end of a 3 µs transient that starts with the supply ramp |
| `model` | s21_model_db, s21_transistor_db, s21_error_db, iip3_dbm, iip3_cubic_dbm, iip3_stage1_dbm | command bench `model/characterise.py`: the amplifier's operating point and S21 at 31 GHz in the ports of `sparam`, each RF device, passive and the bias network simulated alone at that point, then the model in Icarus Verilog |
| `cb_core_dc`, `cascode_core_dc`, `bias_mirror_dc` | one figure each on its core alone | operating point of the core with its coils' DC resistance, in the core's own configuration |

Every bench of the whole amplifier feeds the supply through 0.2 nH and takes currents from elements outside the drawn cores, because the extraction renumbers the HBT units. Each one starts its operating point in gmin stepping from a guess at the PTAT core's live state (`benches/operating_point.inc`). The measurement scripts in `measure/` fail when ngspice failed, when the log says 'timestep too small' or 'singular matrix', when the data ends before the window that they measure, or when a figure is not finite.
