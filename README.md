# Truka

Truka is a 26 to 36 GHz low-noise amplifier for the receive channel of a transceiver on IHP SG13G2. A common-base npn13G2 input stage sets a 50 ohm input of 1/gm, and a cascode with an emitter coil gives the gain. Both stages have shunt peaking at the collector, and one series coil joins them. A PTAT current core sets every collector current through a base-bias mirror, so gm, the match and the gain hold from -40 to 125 C. The supply is one rail from 1.4 to 1.6 V. Q1's collector load hangs on a divider from VCC, so Q1 keeps its headroom at both ends of the supply and temperature ranges.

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

The table gives the run `signoff run signoff/truka.toml` of 2026-12-22 (signoff 1.6c) on the sources of this release. In that run `cb_core`, `cascode_core` and `bias_mirror` are simulated from their drawn layouts after capacitance-only extraction, and the PTAT core, the coils, the 20 pH ground returns and the wire loads between the blocks are schematics. signoff labels such a row "on the schematic", because one cell in it (the PTAT core) is not drawn. The column "Schematic" gives the same rows from `signoff sim signoff/truka.toml sparam noise startup dc` of the same day, before the cores were drawn, with 5 fF and 2 fF wire loads on every net and the coils of that time. The worst corner is the one of the five (tt, slow_cold, slow_hot, fast_hot, fast_cold) that gives the worst figure.

| Row | Limit | Schematic, worst | Extracted, tt | Extracted, worst | Met |
|---|---|---|---|---|---|
| S21, least from 26 to 36 GHz | ≥ 10 dB | 11.4 dB (slow_hot) | 12.7 dB | 11.1 dB (slow_hot) | yes |
| S11, greatest from 26 to 36 GHz | ≤ -7 dB | -19.9 dB (slow_hot) | -22.8 dB | -15.9 dB (slow_hot) | yes |
| Noise figure, band average | ≤ 6.5 dB | 5.92 dB (slow_hot) | 4.51 dB | 6.10 dB (slow_hot) | yes |
| K, least from 1 to 80 GHz | > 1 | 130 (fast_hot) | 76 | 68 (fast_cold) | yes |
| Delta, greatest from 1 to 80 GHz | < 1 | 0.66 | 0.66 | 0.66 (fast_hot) | yes |
| Bias error 200 ns after a 1 µs ramp | ≤ 2 % | 0.19 % (slow_cold) | 0.08 % | 0.19 % (slow_cold) | yes |
| Vce of any HBT at 1.6 V and 125 C | ≤ 1.2 V | 0.95 V | 0.94 V | 0.95 V (slow) | yes |
| Supply power at 1.5 V and 27 C | ≤ 9 mW | 7.88 mW | 7.88 mW | | yes |
| S21 over 20 mismatch samples at tt and slow_hot | ≥ 10 dB | 10.8 dB | | 10.1 dB (slow_hot, sample 2) | yes |
| S11 over 20 mismatch samples at tt and slow_hot | ≤ -7 dB | -15.8 dB | | -13.4 dB (slow_hot, sample 2) | yes |
| Vce of any HBT at 1.6 V and -40 C (project row) | ≤ 1.15 V | 1.09 V | 1.09 V | 1.09 V (slow) | yes |
| Vcb of Q1 at 1.4 V and 125 C (project row) | ≥ 0 V | 0.08 V | 0.09 V | 0.08 V (fast) | yes |
| IIP3 at 31 GHz (model) | ≥ -12 dBm | | not built | | no |
| Model S21 error at 31 GHz | ≤ 1 dB | | not built | | no |
| Noise figure, stretch | ≤ 5 dB | 5.92 dB (slow_hot) | 4.51 dB | 6.10 dB (slow_hot) | at tt only |
| Gain flatness, stretch | ≤ 1.5 dB | 1.04 dB (slow_hot) | 3.30 dB | 4.22 dB (fast_cold) | no |

Each drawn core also has its own configuration, `signoff/cb_core.toml`, `signoff/cascode_core.toml` and `signoff/bias_mirror.toml`, which ends SIGNOFF PASS in the same run: zero DRC errors, an LVS match, the extraction, and one row on the core alone. The planted layout fault (a missing via under two Q2 emitters) fails the cascode core's LVS.

The transistor two-tone run outside CI (`make iip3-transient`, extracted cores) gives IIP3 of -6.6 dBm at tt and -11.8 dBm at its worst (fast_cold), above the -12 dBm limit at all five corners. The IIP3 row itself is judged on the model, which is not built yet. `doc/design_notes.rst` gives it at each corner, the attempts at every row that missed, the crossings and mismatch runs, and every design failure so far. `doc/design_review.rst` gives the findings of the plan's reviews and the test that covers each. Everything not met yet stands in `signoff/pending`, with its reason: the model, its two rows and its fault, and the datasheet.

## Layout

The three cores are drawn by `layout/cb_core.tcl`, `layout/cascode_core.tcl` and `layout/bias_mirror.tcl`. The coils stay outside the cores, and their pins are on TopMetal2 at the core edges.

| Core | Area | Picture |
|---|---|---|
| `cb_core` | 4408 µm² | `doc/layout_cb_core.png` |
| `cascode_core` | 15536 µm² | `doc/layout_cascode_core.png` |
| `bias_mirror` | 17694 µm² | `doc/layout_bias_mirror.png` |

## Setting up and running

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Python 3 and `signoff`, the project's sign-off command. Two commands do the rest on a fresh machine:

```
make main     # draw the cores, then S-parameters and noise figure at tt
make test     # tests of the measurement scripts
```

Both install the Python packages of `requirements.txt` first (numpy, scikit-rf, pytest and klayout). Magic, Netgen and KLayout must be on the path. `make layout` draws the three cores with Magic into `build/gds`, and `make snapshots` writes the pictures `doc/layout_*.png` from them. `make sparam`, `make noise`, `make startup` and `make dc` run one bench on the extracted cores, at `CORNER=tt` unless you give another corner. `make signoff` runs every configuration in `signoff/`, and `.ci/run` runs the tests, the layout and the sign-off as CI does.

Three targets are not part of CI, and their results are recorded in the design notes:

| Target | What it runs | Time on 8 cores |
|---|---|---|
| `make iip3-transient` | the two-tone transient at the five corners | about 20 minutes |
| `make breakdown-mismatch` | `dc` over 20 seeded samples at each process, at 1.6 V and 125 C, at 1.6 V and -40 C, and at 1.4 V and 125 C | about 2 minutes |
| `make crossings` | every bench at six crossings of process, passives, supply and temperature | under a minute |

Only the last line SIGNOFF PASS of `signoff run` is signed off. While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN.

## Benches

| Bench | Figures | Method |
|---|---|---|
| `sparam` | s21_min_db, s11_max_db, s22_max_db, flatness_db, k_min, delta_max, q2_base_gain_31_db, q2_base_gain_36_db | `.sp` from 1 to 80 GHz, written as Touchstone and read with scikit-rf |
| `noise` | nf_avg_db, and the largest device shares at 31 GHz | `.noise` from 26 to 36 GHz with a silent source and load, and the source's 290 K noise added in the script |
| `startup` | settle_error_pct, ip1_settle_us, ip2_settle_us, core_start_max_v | supply ramp from 0 V over 1 µs, held at 1.2 µs against a second transient started live at full supply |
| `dc` | vce_max_v, power_mw, ic1_ma, ic2_ma, mirror1_error_pct, mirror2_error_pct, vcb_q1_v, vcb_q2_v, vcb_q3_v, vref_ip1, vref_ip2, vsd_min_v | end of a 3 µs transient that starts with the supply ramp |
| `cb_core_dc`, `cascode_core_dc`, `bias_mirror_dc` | one figure each on its core alone | operating point of the core with its coils' DC resistance, in the core's own configuration |

Every bench of the whole amplifier feeds the supply through 0.2 nH and takes currents from elements outside the drawn cores, because the extraction renumbers the HBT units. The measurement scripts in `measure/` fail when ngspice failed, when the log says 'timestep too small', when the data ends before the window that they measure, or when a figure is not finite.
