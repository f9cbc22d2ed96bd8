# Truka

Truka is a 26 to 36 GHz low-noise amplifier for the receive channel of a transceiver on IHP SG13G2. A common-base npn13G2 input stage sets an input resistance of about 1/gm, and a cascode with an emitter coil gives the gain. Both stages have shunt peaking at the collector, and one series coil joins them. A PTAT current core sets every collector current through a base-bias mirror, so gm, the match and the gain hold from -40 to 125 C. The supply is one rail from 1.4 to 1.6 V. Q1's collector load hangs on a divider from VCC, so Q1 keeps its headroom at both ends of the supply and temperature ranges. An enable input, `en`, powers the amplifier down to about 5 µA and wakes it to within 2 % of its bias in 500 ns, and a second input, `gain_low`, takes 8.5 to 10 dB at 31 GHz off the gain ahead of Q2 for strong signals.

```
          VCC ─────┬──────────────────────────┬─────────────┬──────────────┐
                   │                          │             │              │
               R_drop, C_dec1          Lp2 + R2, C_dec2  Q3 base      ptat_core ◄── EN (headers, clamps, hold)
                   │                          │          (R_b3, C_b3)   │ ip1  │ ip2
               Lp1 + R1                       Q3 ─────────┘             │      │
                   │                          │                       bias_mirror ──► enb1 (R_drop's header)
RFIN ──┬─ Q1 (CB) ─┼─ col ── Ls ── Cc ── Q2 (CE)    Cout ── RFOUT      │ vb1  │ vb2
       │    │      │                      │                            │      │
       │    │ C_BLK, M_SW ◄── GAIN_LOW    │                            │      │
       Le   vb1 (R_iso1, C_b1) ◄──────────┼────────────────────────────┘      │
       │                                 L_E2, vb2 (R_iso2) ◄─────────────────┘
      GND
```

| Port | Use |
|---|---|
| `rfin` | 50 Ω input at Q1's emitter, DC-grounded through Le, so the source is coupled through a capacitor |
| `rfout` | output through Cout, AC-coupled inside the amplifier |
| `vcc`, `gnd` | supply, 1.4 to 1.6 V, and ground |
| `en` | high (at least VCC − 0.15 V) runs the amplifier, low (at most 0.15 V) powers it down; thick-oxide gates only |
| `gain_low` | high (at least VCC − 0.15 V) takes 8.5 to 10 dB at 31 GHz off the gain ahead of Q2, low (at most 0.15 V) gives the full gain; no effect while `en` is low; thick-oxide gates only |

The subcircuit is `truka_lna rfin rfout vcc gnd en gain_low` in `circuit/truka_lna.spice`. The testbenches drive `en` and `gain_low` through 1 kΩ from the supply's own level or from ground, with 100 ps edges where they switch.

## Results

This release holds every HBT at or under 1.2 V through the supply ramp, the wake-up and the power-down as well as at the operating point. The figures below come from `signoff sim signoff/truka.toml sparam noise dc model startup powerdown` of 2026-12-24 on the sources of commit c03c26b (the circuits of this release), with all four cores extracted and 20 mismatch samples at tt and slow_hot. Every locked and project row is met but one. The low-gain mode's IIP3 in the model reads -8.64 dBm at slow_cold against -6 dBm, and that row stands in `signoff/pending` with two items that are not finished: the model's IIP3 reads 2.3 dB over the transistor two-tone at fast_hot at -30 dBm a tone (within 1.24 dB at every corner of both modes at -40 dBm, schematic cores of the gain-step release), and the compression sweep ran on the schematic cores of the gain-step release with a bench defect since mended. The compression point there is -16.1 dBm at tt and -18.5 dBm at slow_cold in the high-gain mode, and -7.3 and -9.1 dBm in the low-gain mode (design notes, "Gain step").

| Row | Limit | Extracted, tt | Extracted, worst | Met |
|---|---|---|---|---|
| S21, least from 26 to 36 GHz | ≥ 10 dB | 13.2 dB | 11.2 dB (slow_hot) | yes |
| S11, greatest from 26 to 36 GHz | ≤ -7 dB | -24.4 dB | -16.7 dB (fast_hot) | yes |
| Noise figure, band average | ≤ 6.5 dB | 4.49 dB | 6.15 dB (slow_hot) | yes |
| K, least from 1 to 80 GHz | > 1 | 22 | 19 (fast_cold) | yes |
| Delta, greatest from 1 to 80 GHz | < 1 | 0.66 | 0.67 (fast_hot) | yes |
| Bias error 200 ns after a 1 µs ramp | ≤ 2 % | 0.41 % | 0.41 % (tt) | yes |
| Vce of any HBT at 1.6 V and 125 C, at the operating point with no input signal | ≤ 1.2 V | 0.94 V | 0.96 V (slow) | yes |
| Vce of any HBT over a supply ramp with `en` low, a wake-up through `en` and a power-down, 1.6 V, -40 and 125 C (project row) | ≤ 1.2 V | 1.15 V | 1.15 V (fast, 125 C) | yes |
| Supply power at 1.5 V and 27 C | ≤ 9 mW | 8.24 mW | | yes |
| IIP3 at 31 GHz (model) | ≥ -12 dBm | -8.0 dBm | -10.9 dBm (slow_cold) | yes |
| Model S21 less transistor S21 at 31 GHz | ≤ 1 dB | 0.09 dB | 0.17 dB (fast_hot) | yes |
| S21 over 20 mismatch samples at tt and slow_hot | ≥ 10 dB | 12.72 dB | 10.78 dB (slow_hot, sample 10) | yes |
| S11 over 20 mismatch samples at tt and slow_hot | ≤ -7 dB | -19.0 dB | -17.6 dB (slow_hot, sample 4) | yes |
| S21 over 20 mismatch samples, mean less three sigma (project row) | ≥ 10 dB | 12.48 dB | 10.41 dB (slow_hot) | yes |
| K, least from 80 to 300 GHz (project row) | ≥ 1 | 1997 | 1382 (fast_cold) | yes |
| Vce of any HBT at 1.6 V and -40 C (project row) | ≤ 1.15 V | 1.09 V | 1.09 V (slow) | yes |
| Vcb of Q1 at 1.4 V and 125 C (project row) | ≥ 0 V | 0.085 V | 0.070 V (fast) | yes |
| Supply current with `en` low, 1.6 V (project row) | ≤ 10 µA | 4.75 µA | 5.36 µA (fast_cold) | yes |
| Supply current 1 µs after `en` falls, 1.6 V (project row) | ≤ 10 µA | 4.72 µA | 5.34 µA (fast_cold) | yes |
| Vce of any HBT with `en` low, 1.6 V, -40 and 125 C (project row) | ≤ 1.2 V | 1.02 V | 1.03 V (slow, -40 C) | yes |
| Any thin-oxide terminal pair, `en` and `gain_low` transitions and a 1 µs supply ramp, 1.6 V (project row) | ≤ 1.2 V | 1.14 V | 1.14 V (fast_cold) | yes |
| Bias error 500 ns after `en` rises (project row) | ≤ 2 % | 0.05 % | 0.51 % (slow_hot) | yes |
| Gain step at 31 GHz (project row) | 8 to 12 dB | 9.80 dB | 8.50 dB (fast_hot) | yes |
| S11 with `gain_low` high (project row) | ≤ -7 dB | -26.3 dB | -18.6 dB (fast_hot) | yes |
| K and delta with `gain_low` high, 1 to 300 GHz (project rows) | K > 1, delta < 1 | 617, 0.73 | 451 (slow_hot), 0.77 (fast_cold) | yes |
| IIP3 with `gain_low` high (model, project row) | ≥ -6 dBm | -5.8 dBm | -8.64 dBm (slow_cold) | no, pending |
| Model S21 less transistor S21 with `gain_low` high (project row) | ≤ 1 dB | 0.08 dB | 0.10 dB (fast_hot) | yes |
| Noise figure, stretch | ≤ 5 dB | 4.49 dB | 6.15 dB (slow_hot) | at every corner but slow_hot |
| Gain flatness, stretch | ≤ 1.5 dB | 3.55 dB | 4.25 dB (fast_cold) | no |

The Vce rows hold with no input signal. An input past the high-gain compression point carries Q3 over 1.2 V at 1.6 V and 125 C, and the largest safe input level is not yet given. The device-voltage rows hold for a supply that rises from 0 V over 100 ns or longer (datasheet, "Operating conditions"). The gain step is smaller toward 26 GHz and larger toward 36 GHz, and at the crossing of fast process, 1.4 V and 125 C it falls under the project's 8 dB row at 31 GHz (7.94 dB).

The toggle row (the output within 1 dB of its final level at most 100 ns after `gain_low` moves) is not in that run. In `signoff run signoff/truka.toml` of 2026-12-23 on commit fd30475, whose step hardware is the same and whose coils were those before the retune, it settled within 12.6 ns at worst (slow_cold). CI runs it on every commit.

Each drawn core also has its own configuration, `signoff/cb_core.toml`, `signoff/cascode_core.toml`, `signoff/bias_mirror.toml` and `signoff/ptat_core.toml`, which ends SIGNOFF PASS: zero DRC errors, an LVS match, the extraction, the LEF check of its abstract, and one row on the core alone. The planted layout fault (a missing via under two Q2 emitters) fails the cascode core's LVS. Of the five planted circuit faults, a start-up device off its gates in the PTAT core's layout fails the start-up row, Q2's emitter wired past its coil (which the model still places) fails the model's agreement row, the hold's upper switch gated from `enb` in the cascode core's layout fails the power-down breakdown row, the gain switch's sources left unjoined in the input core's layout fail the gain-step row, and the divider's header driven from `enb` instead of the mirror's ready flag fails the row on Vce through a wake-up.

The IIP3 rows are judged on the real-number model, `model/truka_lna.sv`, which the `model` bench runs in Icarus Verilog on parameters that it takes from the extracted blocks at each corner. The transistor two-tone outside CI (`make iip3-transient`) is the model's held-out check. The design notes ("IIP3" and "Gain step") give both side by side, with the run of each.

`en` high runs the amplifier, and `en` low stops every current but the 4 to 5 µA of the divider that holds Q3's base. The PTAT core is switched from the supply side by a thick-oxide header whose slow turn-on ramps the core's rail over about 70 ns, so a wake-up looks to the core like a supply ramp. The divider's header at Q1's collector closes only once the mirror's ready flag, `enb1`, reports that vb1 has caught up with ip1, so Ic1 flows before Q1's collector is lifted, and a small bleeder keeps Q3 conducting before Q2's current arrives. `gain_low` high closes a thin-oxide switch in series with 0.2 pF from Q1's collector to ground, which takes 8.5 to 10 dB at 31 GHz off the gain ahead of Q2 while the input match holds (4.8 to 5.6 dB at 26 GHz and 11.2 to 14.3 dB at 36 GHz over the five corners). Its gate level is 5/7 of VCC from a divider on the header, so it is off in power-down and its oxide stays under 1.2 V. The step's off switch loads Q1's collector with about 10 fF, and the coils were retuned around it (Lp1 1.35 nH, Ls 0.85 nH, Lp2 0.31 nH, L_E2 0.055 nH, Cout 56 fF). The design notes record every attempt and every design failure, and `doc/design_review.rst` gives the findings of the reviews and the test that covers each.

Truka has no logic in this release, so there is no logic testbench and no OpenROAD flow. `en` and `gain_low` are static inputs at supply level.

## Layout

The four cores are drawn by `layout/cb_core.tcl`, `layout/cascode_core.tcl`, `layout/bias_mirror.tcl` and `layout/ptat_core.tcl`. The coils stay outside the cores, and their pins are on TopMetal2 at the core edges. `make layout` writes each core's GDS to `build/gds` and its LEF abstract to `build/lef`, both from the same Magic layout, for the transceiver's floor plan. Each abstract gives the core's size, every pin on its own metal, and obstructions over the rest, and signoff's lef check passes on it.

| Core | Area | LEF size | Picture |
|---|---|---|---|
| `cb_core` | 6621 µm² | 101.5 by 65.2 µm | `doc/layout_cb_core.png` |
| `cascode_core` | 24849 µm² | 146.0 by 170.5 µm | `doc/layout_cascode_core.png` |
| `bias_mirror` | 17694 µm² | 122.1 by 145.0 µm | `doc/layout_bias_mirror.png` |
| `ptat_core` | 15129 µm² | 138.7 by 109.0 µm | `doc/layout_ptat_core.png` |

## Setting up and running

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Icarus Verilog (13 was used), Python 3 and `signoff`, the project's sign-off command. Two commands do the rest on a fresh machine:

```
make main     # draw the cores, then S-parameters and noise figure at tt
make test     # tests of the measurement scripts
```

Both first install the Python packages of `requirements.txt` (numpy, scikit-rf, pytest, klayout and matplotlib) into a virtual environment, `build/venv`, made by the `python3` on your path or by `PYTHON=`. That works with an operating system's own Python, which refuses packages outside such an environment (on Debian you need its `python3-venv` package). Every target that runs a bench puts `build/venv/bin` first on the path, so the benches' scripts run there too. Magic, Netgen and KLayout must be on the path. `make layout` draws the four cores with Magic into `build/gds` and writes their LEF abstracts into `build/lef`, and `make snapshots` writes the pictures `doc/layout_*.png` from them. `make sparam`, `make noise`, `make startup`, `make dc`, `make powerdown` and `make model` run one bench on the extracted cores, at `CORNER=tt` unless you give another corner. `make datasheet` runs `sparam`, `noise` and `model` at the five corners and redraws the datasheet's plots with `doc/plots.py`, and `make touchstone` writes each corner's S-parameters to `build/touchstone/truka_CORNER.s2p`, and with `gain_low` high to `truka_CORNER_low_gain.s2p`. `make signoff` runs every configuration in `signoff/`, and `.ci/run` runs the two commands above once with the operating system's `/usr/bin/python3` first on the path, then the sign-off, as CI does.

Four targets are not part of CI, and their results are recorded in the design notes:

| Target | What it runs | Time on 8 cores |
|---|---|---|
| `make iip3-transient` | the two-tone transient at tt, slow_cold and fast_cold (`IIP3_CORNERS=` takes others, `GAIN_MODE=1` the low-gain mode) | over 90 minutes with all four cores extracted; about 85 minutes a corner on the schematic cores (`--schematic`) with 10 runs sharing the 8 cores |
| `make p1db` | a one-tone transient at 31 GHz stepped in power until the gain has fallen 1 dB, in both gain modes, at tt and slow_cold | about 100 minutes a corner on the schematic cores with 10 runs sharing the 8 cores, longer extracted |
| `make breakdown-mismatch` | `dc` over 20 seeded samples at each process, at 1.6 V and 125 C, at 1.6 V and -40 C, and at 1.4 V and 125 C, and `powerdown` over the same samples at 1.6 V and -40 and 125 C | about 45 minutes |
| `make crossings` | every bench at six crossings of process, passives, supply and temperature | about 3 minutes |

The last full `.ci/run` recorded here, on a clean clone of commit 93f700f, took 31 minutes (1859 s) on 8 cores, over the 20 minutes that CI aims at. Its sign-off of `signoff/truka.toml` took 29 minutes, 21 in the rows and 8 in the planted faults.

Only the last line SIGNOFF PASS of `signoff run` is signed off. While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN.

The `model` bench compiles `model/network.sv` and `model/truka_lna.sv` with `iverilog -g2012` in its run folder and takes about 40 s a corner. Its parameter file (`parameters.txt`) and its sweep from 1 to 80 GHz (`model_sweep.txt`) stay in that folder.

## Benches

| Bench | Figures | Method |
|---|---|---|
| `sparam` | s21_min_db, s11_max_db, s12_max_db, s22_max_db, flatness_db, k_min, delta_max, k_min_above_80ghz, s22_max_above_80ghz_db, q2_base_gain_31_db, q2_base_gain_36_db, and with `gain_low` high gain_step_db, s21_low_31ghz_db, s21_low_min_db, s11_low_max_db, s22_low_max_db, k_low_min and delta_low_max (1 to 300 GHz) | `.sp` from 1 to 80 GHz and from 80 to 300 GHz in each gain mode, written as Touchstone and read with scikit-rf |
| `noise` | nf_avg_db, nf_low_avg_db, and the largest device shares at 31 GHz | `.noise` from 26 to 36 GHz with a silent source and load, and the source's 290 K noise added in the script |
| `startup` | settle_error_pct, ip1_settle_us, ip2_settle_us, core_start_max_v | supply ramp from 0 V over 1 µs, held at 1.2 µs against a second transient started live at full supply |
| `dc` | vce_max_v, power_mw, ic1_ma, ic2_ma, mirror1_error_pct, mirror2_error_pct, vcb_q1_v, vcb_q2_v, vcb_q3_v, vref_ip1, vref_ip2, vsd_min_v | end of a 3 µs transient that starts with the supply ramp. Each mirror input is its references' emitter current, read against replicas of their emitter resistors, plus its stage's base current |
| `model` | s21_model_db, s21_transistor_db, s21_error_db, iip3_dbm, iip3_cubic_dbm, iip3_stage1_dbm, s11_model_max_db, nf_model_db, and each of them with `_low` for `gain_low` high | command bench `model/characterise.py`: the amplifier's operating point and S21 at 31 GHz in both modes in the ports of `sparam`, each RF device, passive, the gain step and the bias network simulated alone at that point, then the model in Icarus Verilog once for each mode |
| `gain_toggle` | toggle_to_low_ns, toggle_to_high_ns, toggle_settle_ns, toggle_step_db | a -40 dBm tone at 31 GHz through a 260 ns transient, `gain_low` up at 10 ns and down at 135 ns; the script demodulates the output over 10 periods and finds when it stays within 1 dB of the level of the last 20 ns before the next edge |
| `powerdown` | ioff_ua, ioff_after_1us_ua, vce_off_max_v, vce_run_max_v (with the device and time that set it), thin_oxide_max_v, wake_error_200ns_pct, wake_error_500ns_pct, and each current's error at 200 and 500 ns | one 8 µs transient: a supply ramp with `en` low, `en` up at 4 µs and down at 6 µs through 1 kΩ with 100 ps edges, against a second transient started live at full supply |
| `cb_core_dc`, `cascode_core_dc`, `bias_mirror_dc`, `ptat_core_dc` | one figure each on its core alone | operating point of the core with its coils' DC resistance or its loads, in the core's own configuration |

Every bench of the whole amplifier feeds the supply through 0.2 nH, holds `en` at the supply through 1 kΩ unless it switches it, and takes currents from elements outside the drawn cores, because the extraction renumbers the devices. `powerdown` takes the voltages across every thin-oxide MOS of `circuit/ptat_core.spice` and `circuit/cb_core.spice` from the cores' labelled nets, and fails if a thin-oxide device sits in another block. It also raises `gain_low` from 4.8 to 5.4 µs with `en` high and from 6.5 to 7.5 µs with `en` low. Each one starts its operating point in gmin stepping from a guess at the PTAT core's live state (`benches/operating_point.inc`). The measurement scripts in `measure/` fail when ngspice failed, when the log says 'timestep too small' or 'singular matrix', when the data ends before the window that they measure, or when a figure is not finite.
