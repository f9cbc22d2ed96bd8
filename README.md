# Truka

Truka is a 26 to 36 GHz low-noise amplifier for the receive channel of a transceiver on IHP SG13G2. A common-base npn13G2 input stage sets a 50 ohm input of 1/gm, and a cascode with an emitter coil gives the gain. Both stages have shunt peaking at the collector, and one series coil joins them. A PTAT current core sets every collector current through a base-bias mirror, so gm, the match and the gain hold from -40 to 125 C. The supply is one rail from 1.4 to 1.6 V.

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

The table gives the run `signoff run signoff/truka.toml` of 2026-12-22 (signoff 1.6c), on the sources of this release. Every figure comes from the schematic, with estimated wire loads, 20 pH ground returns and a 0.2 nH supply feed. No block is drawn yet, and nothing comes from a model or an extracted layout. The worst corner is the one of the five (tt, slow_cold, slow_hot, fast_hot, fast_cold) that gives the worst figure.

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| S21, least from 26 to 36 GHz | ≥ 10 dB | 14.9 dB | 8.94 dB (slow_hot) | at tt only |
| S11, greatest from 26 to 36 GHz | ≤ -7 dB | -24.4 dB | -17.5 dB (slow_hot) | yes |
| Noise figure, band average | ≤ 6.5 dB | 4.27 dB | 5.92 dB (slow_hot) | yes |
| K, least from 1 to 80 GHz | > 1 | 179 | 140 (fast_hot) | yes |
| Delta, greatest from 1 to 80 GHz | < 1 | 0.66 | 0.66 (fast_hot) | yes |
| Bias error 200 ns after a 1 µs ramp | ≤ 2 % | 0.028 % | 0.033 % (slow_hot) | yes |
| Vce of any HBT at 1.6 V and 125 C | ≤ 1.2 V | 0.88 V | 0.90 V (slow) | yes |
| Supply power at 1.5 V and 27 C | ≤ 9 mW | 6.11 mW | | yes |
| S21 over 20 mismatch samples at tt | ≥ 10 dB | 13.7 dB (worst sample) | | yes |
| S11 over 20 mismatch samples at tt | ≤ -7 dB | -17.6 dB (worst sample) | | yes |
| IIP3 at 31 GHz (model) | ≥ -12 dBm | not built | | no |
| Model S21 error at 31 GHz | ≤ 1 dB | not built | | no |
| Noise figure, stretch | ≤ 5 dB | 4.27 dB | 5.92 dB (slow_hot) | at tt only |
| Gain flatness, stretch | ≤ 1.5 dB | 1.07 dB | 4.82 dB (slow_hot) | at tt only |

A transistor-level two-tone run outside CI gives IIP3 of -12.6 dBm at tt, under the -12 dBm limit. `doc/design_notes.rst` gives it at each corner, with the sizes and every design failure so far. `doc/design_review.rst` gives the findings of the plan's review and the test that covers each. Everything not met yet stands in `signoff/pending`, with its reason.

## Setting up and running

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Python 3 and `signoff`, the project's sign-off command. Two commands do the rest on a fresh machine:

```
make main     # S-parameters and noise figure at tt
make test     # tests of the measurement scripts
```

Both install the Python packages of `requirements.txt` first (numpy, scikit-rf and pytest). `make sparam`, `make noise`, `make startup` and `make dc` run one bench, at `CORNER=tt` unless you give another corner. `make signoff` runs the whole sign-off, and `.ci/run` runs the tests and the sign-off as CI does. `make iip3-transient` runs the two-tone transient at tt, slow_cold and fast_cold, which takes a few minutes and is not part of CI.

Only the last line SIGNOFF PASS of `signoff run` is signed off. While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN.

## Benches

| Bench | Figures | Method |
|---|---|---|
| `sparam` | s21_min_db, s11_max_db, flatness_db, k_min, delta_max, q2_base_gain_31_db, q2_base_gain_36_db | `.sp` from 1 to 80 GHz, written as Touchstone and read with scikit-rf |
| `noise` | nf_avg_db, and the largest device shares at 31 GHz | `.noise` from 26 to 36 GHz, source resistor at 290 K, load noiseless |
| `startup` | settle_error_pct, ip1_settle_us, ip2_settle_us, core_start_max_v | supply ramp from 0 V over 1 µs, held at 1.2 µs against a second transient started live at full supply |
| `dc` | vce_max_v, power_mw, ic1_ma, ic2_ma, vref_ip1, vref_ip2, vsd_min_v | end of a 3 µs transient that starts with the supply ramp |

Every bench feeds the supply through 0.2 nH. The measurement scripts in `measure/` fail when ngspice failed, when the log says 'timestep too small', when the data ends before the window that they measure, or when a figure is not finite.
