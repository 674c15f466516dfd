# Margins: doubled wire load and crossings

## 1. Design

No analog block of Neetick is drawn on ASAP7, so every bench carries estimated wire loads instead of extracted ones. Each wire capacitance in a bench or a fit is written as its estimate times wire_scale and cap_scale (0.2 fF/µm, DCO design record, section 6). Running a bench with wire_scale 2 doubles every such load at once, and this stands in for the layout until there is one. The dco rows already have wire_scale 2 twins among the specification's rows. This record gives the same comparison for every other row that is judged at the corners.

The specification's ranges (0.665 to 0.735 V, −40 to 125 °C, passives ±20%) also allow combinations that none of the three corners holds. FinFETs at low supply can be slower cold than hot, and the passives spread independently of the transistors. Each block's shortest bench was therefore run once at the five crossings of section 3. Neither study is part of CI.

## 2. Doubled wire load

### 2.1 Runs

The wire_scale 1 figures come from the two-core `.ci/run` on a clean clone at commit 4d4debf, from the schematic, and the model rows from the loop model fitted to schematic runs at the same corner. The wire_scale 2 figures of the loop, model and dco_mismatch benches come from `make wire2` at commit 1814fc6, whose circuits and benches are those of 4d4debf. It ran the command below for each bench and corner, two at a time, on the schematic, and the model bench fitted its model to schematic runs with the doubled loads.

```
signoff sim signoff/neetick.toml BENCH --corner CORNER --at wire_scale=2 -j 1 --out build/signoff/wire2_BENCH_CORNER
```

The dco rows, their wire_scale 2 twins and the two mismatch rows come from `.ci/run` on a clean clone at commit 99527b3, where the dco and mismatch benches take ph0's edges on a cubic (failure note "Fine-step figure inflated by the edge measurement"), on the first fine ladders. The wire_scale 2 figure of fine_step_mismatch is from `make wire2` at 1814fc6, with linear edges. The loop and model rows keep the pair of runs above, and the README gives their wire_scale 1 figures at 99527b3.

### 2.2 Rows

The table below gives each row's figure at both wire scales side by side, and the least margin of each. A margin is the distance from the figure to the limit in the row's unit, negative where the row is missed. For the bandwidth it is the distance to the nearer end of the range. Every loop and model row is judged at reset register values, except lock_error_ps, static_error_ps, limit_cycle_error_pct and code_residual_pct, which the settling run takes at GAIN gears of 2^-4 and 2^-5 (Closed loop, section 3).

| Row | Limit | Bench, source | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 | Least margin, wire 1 | Least margin, wire 2 |
|---|---|---|---:|---:|---:|---:|---:|---:|---|---|
| range_low (GHz) | at most 2.4 | dco, schematic | 1.861 | 1.841 | 1.454 | 1.434 | 2.253 | 2.237 | 0.147 (ff) | 0.163 (ff) |
| range_high (GHz) | at least 3.2 | dco, schematic | 4.814 | 4.681 | 3.728 | 3.591 | 5.894 | 5.783 | 0.528 (ss) | 0.391 (ss) |
| band_overlap (codes) | at least 4 | dco, schematic | 11.28 | 8.37 | 10.55 | 6.22 | 11.82 | 9.98 | 6.55 (ss) | 2.22 (ss) |
| fine_step (%) | at most 20 | dco, schematic | 9.09 | 13.82 | 10.15 | 13.92 | 11.26 | 14.27 | 8.74 (ff) | 5.73 (ff) |
| fine_step_mismatch (%) | at most 20 | dco_mismatch, schematic, 8 seeds | 11.17 | 11.92 | | | | | 8.83 (tt) | 8.08 (tt) |
| fine_step_mismatch_slow_wire2 (%) | at most 20 | dco_mismatch_slow, schematic, 8 seeds, bands 0 and 2 | | | | 19.15 | | | | 0.85 (ss) |
| lock_typical, lock_corners (ps) | at most 15 | loop, settling run, schematic | 10.16 | 8.48 | 7.34 | 8.26 | 9.53 | 9.06 | 4.84 (tt) | 5.94 (ff) |
| static_phase_error (ps) | at most 10 | loop, settling run and flop search, schematic | 5.81 | 9.11 | 5.41 | 9.20 | 6.15 | 7.05 | 3.85 (ff) | 0.80 (ss) |
| power (mW) | at most 13 | loop, transistor run, schematic | 1.422 | 1.426 | | | | | 11.58 (tt) | 11.57 (tt) |
| model_agreement (%) | at most 20 | loop, transistor run against the model | 13.61 | 17.01 | 10.90 | 14.04 | 14.05 | 25.58 | 5.95 (ff) | −5.58 (ff), missed |
| loop_code_settles (%) | at most 50 | loop, settling run, schematic | 5.28 | 17.08 | 6.92 | 8.09 | 15.17 | 12.15 | 34.83 (ff) | 32.92 (tt) |
| limit_cycle_agreement (%) | at most 20 | loop, settling run against the model | 0.66 | 112.83 | 59.8 | 12.93 | 24.8 | 24.07 | −39.8 (ss), missed | −92.83 (tt), missed |
| bandwidth (MHz) | 7.5 to 12.5 | model | 11.27 | 11.11 | 9.27 | 10.85 | 11.91 | 12.41 | 0.59 (ff) | 0.09 (ff) |
| peaking (dB) | at most 2 | model | 0.64 | 0.59 | 0.67 | 0.49 | 0.61 | 0.54 | 1.33 (ss) | 1.41 (tt) |
| lock_time (µs) | at most 3 | model with the logic, worst of 16 seeds a ratio | 2.67 | 2.67 | 2.59 | 2.75 | 2.75 | 2.75 | 0.25 (ff) | 0.25 (ss, ff) |

loop_code_settles and limit_cycle_agreement are the project's own rows. The power row is judged at tt, and the loop bench printed 0.931 and 2.172 mW at ss and ff with doubled wires (0.915 and 2.188 mW with wire_scale 1).

### 2.3 Rows that moved

Two rows missed with doubled wires, and three kept a margin of less than a tenth of their limit.

model_agreement read 25.58% at ff_0p735v_m40c, over the limit of 20. The loop gain sets it there. After the +150 ps step the transistor run decays by 0.8945 a cycle and the model by 0.8582, so the model's 1 − a is 26% larger. The doubled wires lengthen the divider delay to 59.14 ps, which moves the loop's arrival phase to 0.189 of a period (0.150 with wire_scale 1). The model takes D(e) there by interpolating between the two nearest of its eight measured phases, and its slope about zero came out at 0.1384 against 0.1728 at the steepest phase. The trajectory part stayed within about 10% of the step, and the −150 ps step decayed by 0.8793 on transistors and 0.8806 in the model. The mend lies in the comparison's model and not in a circuit, so it was not made here (section 5).

limit_cycle_agreement read 112.83% at tt (1.764 ps rms in the settling run against 3.754 ps in the model), 12.93% at ss and 24.07% at ff. The row is missed with wire_scale 1 as well, and the figure over a 64-cycle window is known to spread wider than the row allows (failure note "Limit-cycle comparison misses at ss and ff").

static_phase_error kept 0.89 ps at tt and 0.80 ps at ss. The flop's offset grew with the doubled loads, as listed below, and the settling run's mean error reached −4.96, −3.50 and −4.05 ps at tt, ss and ff. The wire_scale 1 figures of the flop are those of the two-core run at commit abfdd44 and the nominal offsets those of 4d4debf (Closed loop, section 6).

| Figure | Run | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 |
|---|---|---:|---:|---:|---:|---:|---:|
| flop_offset_ps, \|mean\| + 3σ (ps) | flop search, 30 samples | 2.38 | 4.15 | 2.54 | 5.71 | 2.11 | 3.00 |
| mean of the samples (ps) | flop search | −1.55 | −3.16 | −1.02 | −3.88 | −1.51 | −2.34 |
| nominal_flop_offset_ps | flop search without mismatch | −1.48 | −3.09 | −0.95 | −3.84 | −1.49 | −2.28 |

Every internal node of the flop cell carries 0.15 fF × wire_scale of its own wire. The flop's one-fin delay inverters drove nodes whose delay that wire set and did not follow the latch's decision point, so the nominal offset moved with the wire load while the spread of the samples hardly changed. The flop has since been changed so that its offset moves by at most 0.34 ps between wire scales in the bbpd bench (Phase detectors, section 3.2). The figures of this section are those of the earlier flop.

bandwidth reached 12.41 MHz at ff, 0.09 MHz inside the limit of 12.5, where kp_up rose to 0.143 and de_slope to 0.168. fine_step kept 1.11 points at ss with the first ladders (DCO design record, section 7.1).

### 2.4 Other figures

The loop and model benches printed the figures below with doubled wires. They have no row of their own.

| Figure | Bench | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---:|---:|---:|
| band, code for 3.2 GHz | loop, fit | 10, 19.12 | 2, 17.02 | 17, 11.30 |
| fb delay (ps) | loop, fit | 85.30 | 126.36 | 59.14 |
| kup, kdn | loop, fit | 0.1357, 0.1105 | 0.1299, 0.1073 | 0.1393, 0.1124 |
| decay_fitted, decay_model | loop, comparison | 0.898, 0.891 | 0.897, 0.880 | 0.894, 0.881 |
| limit_cycle_ps, limit_cycle_model_ps | loop, settling run and model | 1.764, 3.754 | 2.253, 1.962 | 2.745, 2.084 |
| kp_up, kp_down, de_slope | model | 0.133, 0.129, 0.151 | 0.136, 0.134, 0.149 | 0.143, 0.123, 0.168 |
| lock_time_stress_us | model with the logic | 2.75 | 2.83 | 2.75 |
| track_rms_ps | model with the logic | 2.27 | 2.09 | 2.37 |
| track_above_last_gear_pct | model with the logic | 12.5 | 15.6 | 0 |
| cpu_minutes, loop / model | both | 20.40 / 3.74 | 20.41 / 3.81 | 21.33 / 4.08 |

dco_mismatch took 7.78 CPU minutes. The model bench prints no figure for random_jitter, monitor_frequency, monitor_gain, reference_spur or supply_jitter, which are not built, and signoff reported them as not measured.

## 3. Crossings

### 3.1 Runs

Each block's shortest bench was run once, outside CI, at the crossings listed below, with `make crossings` at commit 1814fc6 on the schematic (wire_scale 1). Every run is one `signoff sim signoff/neetick.toml BENCHES -j 1` with the corner and settings given, two at a time. Several `--at` settings apply together. The dco bench also ran its wire_scale 2 twins at each crossing, because signoff runs the twin rows of a bench it is given.

| Crossing | Run folder | Corner | Settings |
|---|---|---|---|
| slow and cold, low supply | cross_ss_cold_0p665 | ss_0p665v_125c | temp −40 °C |
| slow and cold, high supply | cross_ss_cold_0p735 | ss_0p665v_125c | temp −40 °C, vdd 0.735 V |
| fast and hot, low supply | cross_ff_hot_0p665 | ff_0p735v_m40c | temp 125 °C, vdd 0.665 V |
| slow transistors, low passives | cross_ss_passive_0p8 | ss_0p665v_125c | res_scale 0.8, cap_scale 0.8 |
| fast transistors, high passives | cross_ff_passive_1p2 | ff_0p735v_m40c | res_scale 1.2, cap_scale 1.2 |

The dco_stage and pfd decks hold no resistor that res_scale reaches, and signoff refuses a setting that a deck never uses, so at the passive crossings these two benches run in a second `signoff sim` with cap_scale alone (folders cross_ss_passive_0p8_caps and cross_ff_passive_1p2_caps).

### 3.2 Results

The figures below are those that each bench printed, from the schematic. A deck bench passes its own checks when it ends and prints every measure, and the divider, pfd and bbpd decks also stop on a wrong count, a sweep that does not flip exactly once or a decision that is late (Clock blocks, section 1.3; Phase detectors, section 5). In the tables "not run" means that the bench was not reached.

The dco bench is judged by the specification's dco rows and their twins.

| Figure | ss cold, 0.665 V | ss cold, 0.735 V | ff hot, 0.665 V | ss, passives 0.8 | ff, passives 1.2 |
|---|---:|---:|---:|---:|---:|
| f_min_ghz (at most 2.4) | 1.7125 | 1.8983 | failed | 1.4619 | 2.2453 |
| f_max_ghz (at least 3.2) | 4.3698 | 4.8711 | failed | 3.7749 | 5.8356 |
| overlap_codes (at least 4) | 10.79 | 10.85 | failed | 11.77 | 10.96 |
| step_dev_pct (at most 20) | 9.29 | 9.60 | failed | 11.85 | 14.16 |
| supply_pct_per_mv | 0.1767 | 0.1284 | failed | 0.1520 | 0.1039 |
| f_min_ghz, wire_scale 2 | 1.6857 | 1.8716 | failed | 1.4474 | 2.2221 |
| f_max_ghz, wire_scale 2 | 4.2005 | 4.6925 | failed | 3.6795 | 5.6735 |
| overlap_codes, wire_scale 2 | 7.48 | 7.02 | failed | 9.19 | 7.86 |
| step_dev_pct, wire_scale 2 | 13.81 | 13.17 | failed | 12.09 | 22.76, missed |
| cpu_minutes, wire_scale 1 and 2 | 7.16, 6.63 | 7.82, 7.38 | | 6.45, 6.40 | 5.93, 5.63 |

The block benches gave the figures below.

| Bench | Figure | ss cold, 0.665 V | ss cold, 0.735 V | ff hot, 0.665 V | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---:|---:|---:|---:|---:|
| ref_buffer | delay, rise, fall (ps) | 35.7, 16.5, 14.0 | 31.2, 15.2, 13.2 | 26.0, 12.2, 10.7 | 32.1, 17.2, 14.1 | 25.3, 10.7, 9.8 |
| ref_buffer | duty cycle (%), power (µW) | 50.13, 1.06 | 50.13, 1.33 | 50.11, 1.15 | 50.08, 0.94 | 50.17, 1.52 |
| dco_stage | freq_ghz, power_mw | 2.563, 0.945 | 2.840, 1.343 | 2.691, 1.405 | 2.186, 0.864 | 3.366, 2.124 |
| dco_stage | kp_up, kp_dn | 0.142, 0.115 | 0.142, 0.115 | 0.140, 0.113 | 0.141, 0.114 | 0.139, 0.113 |
| divider | count errors at 2.0, 3.2, 4.5 GHz and code 11 | 0 | 0 | 0 | 0 | 0 |
| divider | first fb edge for 6, 7, 8 | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 |
| divider | highest clk (GHz), clk to fb (ps) | 11.5, 53.8 | 13.5, 47.7 | 15.5, 43.5 | 11.5, 54.6 | 18.5, 38.0 |
| divider | skew rise, fall (ps), power (µW) | −6.1, −4.1, 7.1 | −5.3, −4.3, 9.1 | −5.1, −4.2, 8.8 | −6.8, −5.2, 7.1 | −4.0, −3.6, 10.9 |
| pfd | min_pulse_ps, shortest_ps, asymmetry_ps | 48.34, 47.35, 1.37 | 43.00, 42.11, 1.23 | 37.79, 36.70, 1.30 | 51.47, 50.09, 0.96 | 31.88, 31.17, 1.79 |
| pfd | diff_m40_ps, diff_p40_ps | −38.95, 41.73 | −39.11, 41.59 | −39.38, 42.04 | −39.66, 41.65 | −38.66, 42.28 |
| pfd | held_mv, power_uw | 0.002, 7.47 | 0.002, 9.36 | 0.058, 8.83 | 0.047, 7.13 | 0.003, 11.25 |
| bbpd | offset_ps | −2.145 | failed | −0.055 | −0.040 | −1.765 |
| bbpd | resolution_05_ps, resolution_01_ps | 103, 368 | failed | 548, 942 | 784, 1215 | 65, 923 |
| bbpd | power_uw | 0.86 | failed | 1.44 | 1.11 | 1.44 |
| out_buffer | delay, rise, fall (ps) | 40.8, 24.9, 20.3 | 36.5, 22.6, 18.9 | 28.2, 13.3, 10.9 | 38.1, 21.6, 16.4 | 27.2, 14.3, 12.3 |
| out_buffer | duty cycle (%), power (µW) | 48.90, 39.7 | 49.09, 48.8 | 49.31, 30.5 | 48.90, 28.7 | 49.27, 50.8 |
| line_driver | run delay, run edge, fine delay (ps) | 90.4, 119.9, 31.9 | 83.8, 112.8, 28.9 | 76.2, 110.3, 19.2 | 104.0, 147.6, 27.3 | 63.5, 88.1, 20.6 |

Every block bench that ran passed its own checks except bbpd at ss cold, 0.735 V. The ref_buffer, divider, out_buffer and dco_stage powers stay far inside their budgets (Clock blocks, sections 1 to 4, and DCO design record, section 7.3), and every bbpd offset that was measured lies inside its ±3 ps budget.

### 3.3 Failures

Three cases failed, and all three are mended.

The bbpd bench stopped at ss_0p665v_125c with −40 °C and 0.735 V. Its two sweeps flipped between −2.30 and −2.06 ps, which gives an offset of −2.18 ps. At −2.06 and −1.80 ps the latch did not split within 0.9 of a cycle in either sweep, and early was read low. In the resolution runs 0.5 ps on either side of the offset resolved in 55 and 132 ps and 0.1 ps to the late side in 70 ps, but 0.1 ps to the early side left early uncrossed at the falling edge of ref, 1.25 ns after the decision, so the bench quit. The same cold crossing at 0.665 V passed with 368 ps. A transient of the sweep at commit 890e6fe shows the cause. A late fb edge turns off the input device under the side that leads, and the StrongARM then rests half split for the whole evaluation (failure note "BBPD latch rests half split when the data edge is late"). Bleeds that give that side its path back resolved it, but moved the offset by 2.5 ps, and were not taken. The logic captures early at that falling edge, so a late decision there is a miss of the block itself. At ss with passives at 0.8, resolution_01_ps reached 1215 ps, 35 ps short of the same edge. The flop now has an always-on shunt between the input pair's drains, and at commit 47ca948 the bbpd bench passed at all five crossings with no unresolved skew in 0.05 ps steps and at most 73 ps at 0.1 ps (Phase detectors, section 3.2). The table above keeps the figures of the earlier flop.

The dco bench stopped at ff_0p735v_m40c with 125 °C and 0.665 V, at both wire scales, with "fewer than two whole cycles between 1.57e-09 s and 2.178e-09 s". The bench sizes each hold from a period estimate chosen by the process letter alone (190 ps at band 0 for ff, DCO design record, section 8). At this crossing the ring is slower than at tt (2.691 GHz at band 16, code 16 in the dco_stage bench, against 3.380 GHz at ff), so the 3.2 estimated cycles of the band-0 hold hold fewer than two whole cycles. The mend belongs to the bench's hold schedule, which the DCO record owns. The bench now stretches its period estimate by supply and temperature, and at commit 28a486d it met every dco row and twin at this crossing (DCO design record, section 7.4). The dco_stage figures suggest that the ranges lie between those of ss_0p665v_125c and tt_0p70v_25c there, but no dco row was measured.

fine_step_wire2 read 22.76% at ff_0p735v_m40c with passives at 1.2, over its limit of 20. Most of that was the bench's own error: it took ph0's edges by linear interpolation, which put single band-0 steps up to 7% of a step off (failure note "Fine-step figure inflated by the edge measurement"). With cubic edges, at commit ff4c746, the same crossing with doubled wires read f_min_ghz 2.2221, f_max_ghz 5.676, overlap_codes 7.82 and step_dev_pct 17.30%, every row met (`signoff sim` of the dco bench with res_scale, cap_scale and wire_scale set, 4.35 CPU minutes). The dco_stage and pfd benches of this crossing, run at the same commit with cap_scale 1.2 alone, passed their own checks (table above).

## 4. Running

`make wire2` and `make crossings` run the studies of sections 2 and 3, two benches at a time, and each run leaves its log in build/signoff. Both exit non-zero when a row is missed or a bench fails. The wire2 runs took 20.40, 20.41 and 21.33 CPU minutes for the loop bench, 3.74, 3.81 and 4.08 for the model bench and 7.78 for dco_mismatch, about 43 minutes of wall time. The crossings took about 47 minutes of wall time.

## 5. Open items

- model_agreement is missed at ff_0p735v_m40c with doubled wires (25.58%, section 2.3).
- static_phase_error kept 0.80 ps at ss with doubled wires with the earlier flop, whose offset followed its own wire load (section 2.3). With the present flop at commit 47ca948 the loop bench read 9.15 ps at ss and 2.80 ps at tt with doubled wires (flop_offset_ps 1.85 and 1.04 ps), and ff was not run. At ss the settling run's mean error was +7.30 ps and its code 54.4% of the half-code preset offset from the fitted code, so loop_code_settles was missed there, and model_agreement (27.89%) and limit_cycle_agreement (40.56%) were missed as well. The static error there comes from the settling run and not from the flop.
- The other crossings of the dco bench were run with linear edges and have not been run again with cubic ones.
