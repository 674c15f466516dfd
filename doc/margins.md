# Margins: doubled wire load and crossings

## 1. Design

No analog block of Neetick is drawn on ASAP7, so every bench carries estimated wire loads instead of extracted ones. Each wire capacitance in a bench or a fit is written as its estimate times wire_scale and cap_scale (0.2 fF/µm, DCO design record, section 6). Running a bench with wire_scale 2 doubles every such load at once, and this stands in for the layout until there is one. The dco rows already have wire_scale 2 twins among the specification's rows. This record gives the same comparison for every other row that is judged at the corners.

The specification's ranges (0.665 to 0.735 V, −40 to 125 °C, passives ±20%) also allow combinations that none of the three corners holds. FinFETs at low supply can be slower cold than hot, and the passives spread independently of the transistors. Each block's shortest bench was therefore run once at the five crossings of section 3.1, and the dco bench with vdco 3σ of the regulator's offset away from its nominal level (section 3.3). Neither study is part of CI.

## 2. Doubled wire load

### 2.1 Runs

Every figure of this record comes from the schematic, and the model rows from the loop model fitted to schematic runs at the same corner and wire scale. The dco and bank rows come from the DCO as built on its regulated supply (DCO design record, section 1). The loop and model rows come from the design before the regulated supply, with the shunt flop (Phase detectors, section 3) and the trimmed fine ladders on vdd, and they have not been run again on the DCO as built.

- The loop figures come from the divider with its matched fb and fbb output stage (Clock blocks, section 1) and the loop bench's comparison of that design (Closed loop, section 5). With wire_scale 1 they come from the two-core `.ci/run` on a clean clone at commit 7cb322c, and with wire_scale 2 from the `make wire2` targets at the same commit, six runs at once on six cores. The same figures came out of the command below at commits a034fb8 and e95362b, whose loop code and circuits are those of 7cb322c.
- The model rows, from bandwidth to supply_jitter, come from `signoff sim signoff/neetick.toml model` at commit 5bf1e96 at every corner and both wire scales, two runs at a time. Its plant holds the ring's own staircase about every lock band (Loop model, section 4).
- The dco rows and their wire_scale 2 twins, fine_step_mismatch with wire_scale 1, fine_step_mismatch_slow_wire2 and bank_weights come from the whole sign-off `signoff run signoff/neetick.toml -j 8` at commit c066662, on the DCO on vdco (DCO design record, sections 5.2.1 and 7).
- The dco_mismatch bench with wire_scale 2 (`make wire2`, 15.77% at commit 7cb322c) and the bank bench with wire_scale 2 have not been run on the DCO as built, so those cells are empty.
- In the sign-off run at c066662 the loop bench stopped at every corner and the model bench at ss_0p665v_125c, so no loop or model row has a figure of the DCO on vdco (DCO design record, section 9).

The loop and model figures come from the command below.

```
signoff sim signoff/neetick.toml BENCH --corner CORNER -j 1
```

### 2.2 Rows

The table below gives each row's figure at both wire scales side by side, and the least margin of each. A margin is the distance from the figure to the limit in the row's unit, negative where the row is missed. For the bandwidth it is the distance to the nearer end of the range. Every loop and model row is judged at reset register values, except lock_error_ps, static_error_ps, limit_cycle_error_pct and code_residual_pct, which the settling run takes at GAIN gears of 2^-4 and 2^-5 (Closed loop, section 3). "failed" marks a run that stopped before it printed the figure.

| Row | Limit | Bench, source | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 | Least margin, wire 1 | Least margin, wire 2 |
|---|---|---|---:|---:|---:|---:|---:|---:|---|---|
| range_low (GHz) | at most 2.4 | dco, schematic | 1.8322 | 1.8049 | 1.5261 | 1.4981 | 2.1553 | 2.1313 | 0.2447 (ff) | 0.2687 (ff) |
| range_high (GHz) | at least 3.2 | dco, schematic | 4.3364 | 4.1866 | 3.5745 | 3.4188 | 5.1503 | 5.0201 | 0.3745 (ss) | 0.2188 (ss) |
| band_overlap (codes) | at least 4 | dco, schematic | 11.67 | 8.86 | 10.77 | 6.12 | 12.27 | 10.65 | 6.77 (ss) | 2.12 (ss) |
| fine_step (%) | at most 20 | dco, schematic | 11.02 | 16.10 | 8.83 | 14.83 | 13.69 | 17.85 | 6.31 (ff) | 2.15 (ff) |
| fine_step_mismatch (%) | at most 20 | dco_mismatch, schematic, 8 seeds | 13.33 |  |  |  |  |  | 6.67 (tt) | |
| fine_step_mismatch_slow_wire2 (%) | at most 20 | dco_mismatch_slow, schematic, 8 seeds, bands 0 and 1 |  |  |  | 24.12 |  |  |  | −4.12 (ss), missed |
| bank_weights (%) | at most 3.3 | bank, schematic | 2.159 |  | 2.900 |  | 1.522 |  | 0.400 (ss) | |
| lock_typical, lock_corners (ps) | at most 15 | loop, settling run, schematic | 9.17 | 8.15 | 5.80 | 9.70 | 8.95 | 8.71 | 5.83 (tt) | 5.30 (ss) |
| static_phase_error (ps) | at most 10 | loop, settling run and flop search, schematic | 2.49 | 4.23 | 2.43 | 4.62 | 2.81 | 3.51 | 7.19 (ff) | 5.38 (ss) |
| power (mW) | at most 13 | loop, transistor run, schematic | 1.422 | 1.427 |  |  |  |  | 11.58 (tt) | 11.57 (tt) |
| model_agreement (%) | at most 20 | loop, transistor run against the model | 15.68 | 8.26 | 8.93 | 18.87 | 10.31 | 12.93 | 4.32 (tt) | 1.13 (ss) |
| loop_code_settles (%) | at most 50 | loop, settling run, schematic | 8.98 | 2.98 | 14.31 | 5.46 | 1.48 | 1.69 | 35.69 (ss) | 44.54 (ss) |
| limit_cycle_agreement (%) | at most 20 | loop, settling run against the model | 36.26 | 33.43 | 7.73 | 7.22 | 24.90 | 10.41 | −16.26 (tt), missed | −13.43 (tt), missed |
| bandwidth (MHz) | 7.5 to 12.5 | model | 10.16 | 10.11 | 9.34 | 10.01 | 10.87 | 11.19 | 1.63 (ff) | 1.31 (ff) |
| peaking (dB) | at most 2 | model | 0.16 | 0.14 | 0.16 | 0.12 | 0.15 | 0.13 | 1.84 (tt) | 1.86 (tt) |
| lock_time (µs) | at most 3 | model with the logic, worst of 16 seeds a ratio | 2.35 | 2.35 | 2.35 | 2.43 | 2.35 | 2.43 | 0.65 (every corner) | 0.57 (ss, ff) |
| track_quiet (%) | at most 1 | model with the logic, worst of 16 seeds | 0 | 0 | 0 | 0 | 0 | 0 | 1.00 | 1.00 |
| monitor_frequency (%) | at most 0.05 | model with the logic, 105 runs (nine noiseless, 16 seeds a ratio with noise) | 0.0243 | 0.0243 | 0.0243 | 0.0239 | 0.0215 | 0.0239 | 0.0257 (tt) | 0.0257 (tt) |
| monitor_gain (%) | at most 10 | model with the logic against the ring on transistors, the same 105 runs | 0.98 | 1.27 | 1.22 | 1.38 | 1.40 | 1.56 | 8.60 (ff) | 8.44 (ff) |
| reference_spur (dBc), stretch | at most −35 | model, kick from the schematic transfer | −56.43 | −53.52 | −54.87 | −53.90 | −55.09 | −60.42 | 19.87 (ss) | 18.48 (tt) |
| supply_jitter (ps rms), stretch | none | model, worst of 17 runs a frequency | 226.8 | 276.6 | 356.5 | 252.6 | 174.3 | 188.9 | | |

loop_code_settles, limit_cycle_agreement, track_quiet, fine_step_mismatch_slow_wire2 and bank_weights are the project's own rows. The power row is judged at tt, and the loop bench printed 0.932 and 2.173 mW at ss and ff with doubled wires (0.915 and 2.189 mW with wire_scale 1).

### 2.3 Rows that moved

Two rows miss with doubled wires, limit_cycle_agreement as with wire_scale 1 and fine_step_mismatch_slow_wire2 on the DCO on vdco. Two keep less than a tenth of their limit, model_agreement and range_high_wire2.

On the DCO on vdco, doubled wires cost the fine step most. Band 0 is the worst staircase of every dco run, and doubled wires take it from 8.83 to 13.69% to 14.83 to 17.85%, because the one-fin pull-up steps fall to 0.79 to 0.84 of the pull-down ones there (DCO design record, section 3.2). fine_step_wire2 keeps 2.15 points at ff. fine_step_mismatch_slow_wire2 steps the same staircase at ss with 10 mV of mismatch on seeds 1 to 8 and reads 24.12% (seed 2), 4.12 points over its limit, with three seeds over 20% (DCO design record, section 7.2.2). range_high_wire2 keeps 0.2188 GHz at ss, and band_overlap_wire2 2.12 codes.

The divider's output stage matches fbb's fall to fb's rise (fbb pull-down 4 fins, a 3-fin inverter before it), so the flop, which decides where the two cross, no longer moves with the wire while the PFD, which sees fb alone, stays put. fbb's fall comes 0.03 to 1.84 ps before fb's rise at the flop's pins at every corner and wire scale, and ss with doubled wires reads 4.62 ps of static error and a code residual of 5.46%. The stage that came before it missed loop_code_settles there (failure note "fb and fbb drift apart as the wire load grows").

The model bench's eight-phase transfer takes the loop bench's reltol of 1e-3, without which it collapsed its time step at ff_0p735v_m40c with doubled wires (failure note "Model bench's PFD transfer collapses at ff with doubled wires").

model_agreement reads 18.87% at ss with doubled wires, 1.13 points inside its limit, on the −150 ps step. The model's trajectory there comes within 8.4 ps of the transistors' at every cycle, but its fitted loop gain is 23% above theirs (failure note "Comparison's model left out the loop's own fb edge").

limit_cycle_agreement reads 36.26 and 33.43% at tt with wire_scale 1 and 2, and 24.90% at ff with wire_scale 1. A 64-cycle window of a noiseless bang-bang cycle spreads wider than the row allows (failure note "Limit-cycle comparison misses at ss and ff"), and the row stands on signoff/pending.

The flop's offset moves little with its wire load, as listed below (loop bench, the runs of section 2.1).

| Figure | Run | tt, wire 1 | tt, wire 2 | ss, wire 1 | ss, wire 2 | ff, wire 1 | ff, wire 2 |
|---|---|---:|---:|---:|---:|---:|---:|
| flop_offset_ps, \|mean\| + 3σ (ps) | flop search, 30 samples | 0.75 | 1.10 | 1.49 | 1.93 | 1.03 | 0.96 |
| mean of the samples (ps) | flop search | 0.00 | 0.21 | 0.45 | 0.75 | −0.45 | −0.30 |
| nominal_flop_offset_ps | flop search without mismatch | 0.10 | 0.34 | 0.58 | 0.96 | −0.38 | −0.26 |

Every internal node of the flop cell carries 0.15 fF × wire_scale of its own wire. The delay inverters hold about twice their wire in device capacitance, and the nominal offset moves by at most 0.38 ps between wire scales (failure note "BBPD offset followed the latch's own wire load").

### 2.4 Other figures

The loop and model benches printed the figures below with doubled wires. They have no row of their own.

| Figure | Bench | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---:|---:|---:|
| band, code for 3.2 GHz | loop, fit | 10, 19.31 | 2, 17.18 | 17, 11.35 |
| fb delay (ps) | loop, fit | 88.39 | 130.22 | 61.71 |
| t_leg (ps) | loop, comparison's transfer | 58.36 | 88.74 | 39.81 |
| kup, kdn | loop, fit | 0.1354, 0.1109 | 0.1297, 0.1076 | 0.1390, 0.1128 |
| decay_fitted, decay_model | loop, comparison | 0.879, 0.885 | 0.905, 0.883 | 0.883, 0.883 |
| limit_cycle_ps, limit_cycle_model_ps | loop, settling run and model | 2.076, 2.770 | 3.029, 3.248 | 3.120, 2.795 |
| kp_up, kp_down, de_slope | model | 0.133, 0.130, 0.151 | 0.136, 0.135, 0.149 | 0.143, 0.123, 0.168 |
| lock_time_stress_us | model with the logic | 2.59 | 2.75 | 2.51 |
| track_rms_ps | model with the logic | 2.56 | 2.66 | 2.45 |
| jitter_ps (estimate) | model, .noise and the ISF | | 1.519 | |
| cpu_minutes, loop / model, signoff sim at e95362b | both | 14.55 / 3.65 | 14.39 / 5.70 | 14.66 / 4.04 |

## 3. Crossings

### 3.1 Runs

Each block's shortest bench was run once, outside CI, at the crossings listed below, with the `make crossings` targets at commit 3709a44 on the schematic (wire_scale 1), eight runs at a time beside the wire2 runs. Every run is one `signoff sim signoff/neetick.toml BENCHES -j 1` with the corner and settings given. Several `--at` settings apply together. The dco bench also ran its wire_scale 2 twins at each crossing, because signoff runs the twin rows of a bench it is given. The divider then had its output stage as built, before the matched fbb stage of commit 32ba4b1. The DCO then ran on vdd, before its regulated supply, and none of these five crossings has been run again on the DCO as built. The dco figures of section 3.2 are therefore those of the earlier ring, and the crossings of the regulator's offset on the DCO as built are in section 3.3.

| Crossing | Run folder | Corner | Settings |
|---|---|---|---|
| slow and cold, low supply | cross_ss_cold_0p665 | ss_0p665v_125c | temp −40 °C |
| slow and cold, high supply | cross_ss_cold_0p735 | ss_0p665v_125c | temp −40 °C, vdd 0.735 V |
| fast and hot, low supply | cross_ff_hot_0p665 | ff_0p735v_m40c | temp 125 °C, vdd 0.665 V |
| slow transistors, low passives | cross_ss_passive_0p8 | ss_0p665v_125c | res_scale 0.8, cap_scale 0.8 |
| fast transistors, high passives | cross_ff_passive_1p2 | ff_0p735v_m40c | res_scale 1.2, cap_scale 1.2 |

The dco_stage and pfd decks hold no resistor that res_scale reaches, and signoff refuses a setting that a deck never uses, so at the passive crossings these two benches run in a second `signoff sim` with cap_scale alone (folders cross_ss_passive_0p8_caps and cross_ff_passive_1p2_caps).

### 3.2 Results

The figures below are those that each bench printed, from the schematic. A deck bench passes its own checks when it ends and prints every measure, and the divider, pfd and bbpd decks also stop on a wrong count, a sweep that does not flip exactly once or a decision that is late (Clock blocks, section 1.3; Phase detectors, section 5). Every bench passed its own checks at every crossing, and every dco row and twin was met.

The dco bench is judged by the specification's dco rows and their twins.

| Figure | ss cold, 0.665 V | ss cold, 0.735 V | ff hot, 0.665 V | ss, passives 0.8 | ff, passives 1.2 |
|---|---:|---:|---:|---:|---:|
| f_min_ghz (at most 2.4) | 1.7125 | 1.8983 | 1.7939 | 1.4619 | 2.2454 |
| f_max_ghz (at least 3.2) | 4.3710 | 4.8724 | 4.6794 | 3.7770 | 5.8378 |
| overlap_codes (at least 4) | 10.81 | 10.87 | 11.89 | 11.79 | 10.95 |
| step_dev_pct (at most 20) | 12.73 | 13.50 | 9.08 | 14.01 | 11.90 |
| supply_pct_per_mv | 0.1768 | 0.1285 | 0.1282 | 0.1520 | 0.1040 |
| f_min_ghz, wire_scale 2 | 1.6857 | 1.8716 | 1.7802 | 1.4475 | 2.2221 |
| f_max_ghz, wire_scale 2 | 4.2021 | 4.6943 | 4.5885 | 3.6815 | 5.6760 |
| overlap_codes, wire_scale 2 | 7.48 | 6.99 | 9.91 | 9.18 | 7.82 |
| step_dev_pct, wire_scale 2 | 12.74 | 12.75 | 12.74 | 13.08 | 16.44 |
| cpu_minutes, wire_scale 1 and 2 | 5.56, 5.17 | 5.90, 5.80 | 5.11, 5.08 | 5.16, 5.23 | 4.75, 4.59 |

The dco bench at ff with 125 °C and 0.665 V runs with its hold stretched by supply and temperature (failure note "DCO bench hold too short at fast and hot with low supply"). The fine step at ff with passives at 1.2 and doubled wires, 16.44%, is the largest of the crossings.

The block benches gave the figures below.

| Bench | Figure | ss cold, 0.665 V | ss cold, 0.735 V | ff hot, 0.665 V | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---:|---:|---:|---:|---:|
| ref_buffer | delay, rise, fall (ps) | 35.7, 16.5, 14.0 | 31.2, 15.2, 13.2 | 26.0, 12.2, 10.7 | 32.1, 17.2, 14.1 | 25.3, 10.7, 9.8 |
| ref_buffer | duty cycle (%), power (µW) | 50.13, 1.06 | 50.13, 1.33 | 50.11, 1.15 | 50.08, 0.94 | 50.17, 1.52 |
| dco_stage | freq_ghz, power_mw | 2.561, 0.944 | 2.838, 1.342 | 2.689, 1.404 | 2.185, 0.863 | 3.364, 2.122 |
| dco_stage | kp_up, kp_dn | 0.142, 0.115 | 0.142, 0.115 | 0.140, 0.114 | 0.141, 0.114 | 0.140, 0.113 |
| divider | count errors at 2.0, 3.2, 4.5 GHz and code 11 | 0 | 0 | 0 | 0 | 0 |
| divider | first fb edge for 6, 7, 8 | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 |
| divider | highest clk (GHz), clk to fb (ps) | 11.5, 53.8 | 13.5, 47.7 | 15.5, 43.5 | 11.5, 54.6 | 18.5, 38.0 |
| divider | skew rise, fall (ps), power (µW) | −6.1, −4.1, 7.1 | −5.3, −4.3, 9.1 | −5.1, −4.2, 8.8 | −6.8, −5.2, 7.1 | −4.0, −3.6, 10.9 |
| pfd | min_pulse_ps, shortest_ps, asymmetry_ps | 48.34, 47.35, 1.37 | 43.00, 42.11, 1.23 | 37.79, 36.70, 1.30 | 51.47, 50.09, 0.96 | 31.88, 31.17, 1.79 |
| pfd | diff_m40_ps, diff_p40_ps | −38.95, 41.73 | −39.11, 41.59 | −39.38, 42.04 | −39.66, 41.65 | −38.66, 42.28 |
| pfd | held_mv, power_uw | 0.002, 7.47 | 0.002, 9.36 | 0.058, 8.83 | 0.047, 7.13 | 0.003, 11.25 |
| bbpd | offset_ps, dead_zone_ps | 0.236, 0 | −0.006, 0 | −0.244, 0 | 0.378, 0 | −0.285, 0 |
| bbpd | resolution_05_ps, resolution_01_ps | 66.1, 73.0 | 57.2, 61.9 | 47.0, 51.4 | 66.3, 72.0 | 41.0, 44.1 |
| bbpd | power_uw | 0.75 | 0.93 | 1.02 | 0.79 | 1.09 |
| out_buffer | delay, rise, fall (ps) | 40.8, 24.9, 20.3 | 36.5, 22.6, 18.9 | 28.2, 13.3, 10.9 | 38.1, 21.6, 16.4 | 27.2, 14.3, 12.3 |
| out_buffer | duty cycle (%), power (µW) | 48.90, 39.7 | 49.09, 48.8 | 49.31, 30.5 | 48.90, 28.7 | 49.27, 50.8 |
| line_driver | run delay, run edge, fine delay (ps) | 90.4, 119.9, 31.9 | 83.8, 112.8, 28.9 | 76.2, 110.3, 19.2 | 104.0, 147.6, 27.3 | 63.5, 88.1, 20.6 |

The ref_buffer, divider, out_buffer and dco_stage powers stay far inside their budgets (Clock blocks, sections 1 to 4, and DCO design record, section 7.3), and every bbpd offset lies within 0.4 ps of zero, inside its ±3 ps budget. The flop resolved ±0.1 ps within 73 ps at every crossing, well before the falling edge of ref 1250 ps after the decision, where the logic captures early. The shunt between the flop's input nodes keeps it from resting half split at ss cold, 0.735 V (failure note "BBPD latch rests half split when the data edge is late").

### 3.3 vdco at 3σ of the regulator's offset

The regulator's offset moves vdco with vref. The regulator bench gave a 3σ of 12.03, 11.51 and 11.73 mV at ss, tt and ff over 32 seeded operating points (sign-off run `signoff run signoff/neetick.toml -j 8` at commit c066662, schematic). The dco bench was run with vref 12.1 mV low at ss_0p665v_125c, where range_high is tightest, and 12.1 mV high at ff_0p735v_m40c, where range_low is. Both targets ran at once, at commit 75c18ac, whose circuits and dco bench are those of c066662, and signoff ran both wire scales of each, as listed below.

| Crossing | Run folder | Command |
|---|---|---|
| vdco 3σ low at ss | cross_ss_vdco_low | `signoff sim signoff/neetick.toml dco -j 1 --corner ss_0p665v_125c --at vref=0.5579` |
| vdco 3σ high at ff | cross_ff_vdco_high | `signoff sim signoff/neetick.toml dco -j 1 --corner ff_0p735v_m40c --at vref=0.5821` |

The figures below are those that the dco bench printed, from the schematic. Every dco row and its wire2 twin was met at both crossings.

| Figure | ss, vdco low | ss, vdco low, wire_scale 2 | ff, vdco high | ff, vdco high, wire_scale 2 |
|---|---:|---:|---:|---:|
| loaded vdco (V) | 0.55707 to 0.55714 | 0.55706 to 0.55711 | 0.58088 to 0.58090 | 0.58088 to 0.58090 |
| f_min_ghz (at most 2.4) | 1.4862 | 1.4585 | 2.2160 | 2.1919 |
| f_max_ghz (at least 3.2) | 3.4809 | 3.3279 | 5.2966 | 5.1647 |
| overlap_codes (at least 4) | 10.80 | 6.23 | 12.25 | 10.56 |
| step_dev_pct (at most 20) | 8.87 | 14.41 | 14.52 | 17.75 |
| lock band, code | 2, 23.96 | 0, 4.08 | 16, 14.74 | 15, 19.68 |
| vdco_settle_mv | 0.056 | 0.048 | 0.019 | 0.017 |
| vdco_pct_per_mv | 0.2286 | | 0.2307 | |
| cpu_minutes | 9.60 | 8.01 | 8.68 | 8.61 |

The least margins are 0.1279 GHz on range_high_wire2 at ss with vdco low, against 0.2188 GHz at nominal vdco, and 0.1840 GHz on range_low at ff with vdco high, against 0.2447 GHz. With doubled wires and vdco low, 3.2 GHz lies at code 4.08 of band 0, the fastest band. The fine step with doubled wires at ff reads 17.75%, against 17.85% at nominal vdco.

### 3.4 Loop bandwidth at the crossings of supply and temperature

The bandwidth row binds at every corner, so the bandwidth bench was run once at the three crossings of supply and temperature of section 3.1, with `make bandwidth_ss_cold_0p665`, `make bandwidth_ss_cold_0p735` and `make bandwidth_ff_hot_0p665` at commit 68d98e8, on the DCO, regulator, divider and PFD as built (schematic fits, model figures). Each takes σe as recorded for the corner it is started at, since the noise estimate is not run there. The figures at the three corners come from the same bench in `.ci/run` at commit 68d98e8 at ff, and from `signoff sim signoff/neetick.toml bandwidth` at tt and ss at commit 30a8e29, whose benches are those of 68d98e8.

| Figure | tt | ss | ff | ss cold, 0.665 V | ss cold, 0.735 V | ff hot, 0.665 V |
|---|---:|---:|---:|---:|---:|---:|
| divider delay after ph0 (ps) | 67.87 | 95.35 | 49.95 | 84.12 | 74.62 | 62.75 |
| arrival phase (periods) | 0.217 | 0.305 | 0.160 | 0.269 | 0.239 | 0.201 |
| de_slope at the arrival phase | 0.126 | 0.128 | 0.108 | 0.133 | 0.131 | 0.123 |
| bandwidth_mhz (7.5 to 12.5) | 8.644 | 8.900 | 7.689 | 9.096 | 8.910 | 8.555 |
| peaking_db (at most 2) | 0.229 | 0.200 | 0.296 | 0.197 | 0.205 | 0.247 |

Every crossing holds both rows. The least bandwidth stays at ff at its own supply and temperature, where the slope of D(e) at the loop's phase is least.

## 4. Running

`make wire2` and `make crossings` run the studies of sections 2 and 3, two benches at a time, and each run leaves its log in build/signoff. `make crossings` runs the five crossings of section 3.1, the two of section 3.3, which can also be run as `make cross_ss_vdco_low cross_ff_vdco_high`, and the three bandwidth runs of section 3.4. Both exit non-zero when a row is missed or a bench fails.

## 5. Open items

- limit_cycle_agreement is missed at tt with both wire scales and at ff with wire_scale 1.
- model_agreement keeps 1.13 points of its limit at ss with doubled wires (section 2.3).
- The crossings of section 3.1 ran the divider's output stage as it was before the matched fbb stage and the DCO on vdd, and they have not been run again since.
- fine_step_mismatch_slow_wire2 is missed with 24.12% on the DCO on vdco (section 2.3).
- The loop and model rows on vdco, with the stacked fine legs, come from `.ci/run` at 9cc33fa (datasheet, section 6), where each was met at every corner but limit_cycle_agreement at tt. Their doubled-wire figures have not been run on vdco.
- The dco_mismatch and bank benches have not been run with wire_scale 2 on the DCO as built.
