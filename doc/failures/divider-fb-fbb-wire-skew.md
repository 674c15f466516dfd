# fb and fbb drift apart as the wire load grows

## Cause

With doubled wires at ss_0p665v_125c the settling run held its mean error at +7.38 ps and its mean code 55.46% of the preset offset from the fitted code (make wire2 targets at 3709a44), where wire_scale 1 gave +1.41 ps and 8.06%. The loop locks the rise of fb, and the flop decides where fb rising crosses fbb falling. fb rises through the 6-fin PMOS of its output inverter, and fbb falls through the 6-fin NMOS of its own, and at ss that fall was 1.6 times as fast as fb's rise under the loads of the top level. fbb therefore fell before fb rose and with a faster edge, and both grew with the wire load. The crossing of the pair came earlier than fb's own half-supply point, so the flop read fb as late until fb's rise came late by that much, while the PFD, which sees fb alone, pushed against it. The integral path then held the code off the target to balance that push.

The loop bench's fits (period_fit of benches/loop.py, the loop's own fit deck with circuits/neetick.sp) gave the pin figures below at ss_0p665v_125c. The skew is fbb's fall minus fb's rise at half supply, and the edges are 20 to 80% times.

| Divider output stage | wire_scale | skew (ps) | fb rise (ps) | fbb fall (ps) |
|---|---|---:|---:|---:|
| fbb pull-down 6 fins, fbb-path inverter 2 fins (as built) | 1 | −3.40 | 41.60 | 25.34 |
| the same | 2 | −9.31 | 69.71 | 45.07 |

Taking both edges as straight ramps through their 20 and 80% points, the crossing of the pair lies 2.1 ps before fb's half-supply point with wire_scale 1 and 5.7 ps before it with wire_scale 2.

## Attempts

Each variant was a copy of the cell netlist of the two-core .ci/run at commit c248b4c, run once at each corner and wire scale through the same fit deck by a scratch script that called period_fit with that run's corner headers, as were the figures of the stage as built above.

| Variant | Corner | skew, wire 1 and 2 (ps) | fb rise, wire 1 and 2 (ps) | fbb fall, wire 1 and 2 (ps) |
|---|---|---|---|---|
| 1: fbb pull-down 4 fins | ss_0p665v_125c | +3.37, +4.57 | 41.60, 69.68 | 36.34, 66.22 |
| 1 | tt_0p70v_25c | +2.88, +3.93 | 25.32, 40.75 | 22.76, 40.56 |
| 1 | ff_0p735v_m40c | +2.60, +3.16 | 16.19, 24.72 | 14.47, 24.78 |
| 2: fb pull-up 8 fins | ss_0p665v_125c | +2.61, +1.14 | 35.33, 57.26 | 25.43, 45.12 |
| 3: fbb pull-down 4 fins, fbb-path inverter 3 fins | ss_0p665v_125c | −1.69, −1.85 | 42.28, 70.26 | 36.05, 65.99 |
| 3 | tt_0p70v_25c | −0.78, −0.55 | 25.86, 41.19 | 22.53, 40.40 |
| 3 | ff_0p735v_m40c | −0.16, −0.04 | 16.69, 25.11 | 14.27, 24.65 |

The first variant matched the two edges but left fbb 2.6 to 4.6 ps late, since the slower fall also moves fbb's half-supply point later; the third takes that back with a faster inverter before fbb's driver. The second left the edges 10 to 12 ps apart. The third moves the skew by at most 0.24 ps between wire scales at any corner, where the stage as built moved it by 5.9 ps at ss.

The third variant was then run through the loop bench (`signoff sim signoff/neetick.toml loop --corner C -j 1`, with `--at wire_scale=2` for the doubled wires, six runs at once on a copy of commit ec25a0b with only circuits/divider.sp changed, schematic), and the model bench at the three corners (`-j 3`). The loop bench gave the figures below, beside those of the stage as built (the two-core .ci/run at ec25a0b for wire_scale 1, the make wire2 targets at 3709a44 for wire_scale 2).

| Row | Stage | tt, wire 1 | ss, wire 1 | ff, wire 1 | tt, wire 2 | ss, wire 2 | ff, wire 2 |
|---|---|---:|---:|---:|---:|---:|---:|
| static_phase_error (ps, at most 10) | as built | 1.22 | 2.90 | 2.51 | 3.11 | 9.23 | 1.24 |
| static_phase_error | variant 3 | 2.44 | 2.78 | 2.94 | 4.06 | 4.39 | 3.80 |
| loop_code_settles (%, at most 50) | as built | 3.52 | 8.06 | 10.85 | 15.48 | 55.46 | 7.69 |
| loop_code_settles | variant 3 | 3.52 | 4.44 | 7.73 | 12.64 | 10.17 | 17.06 |
| model_agreement (%, at most 20) | as built | 17.31 | 17.56 | 16.95 | 14.33 | 11.44 | 14.53 |
| model_agreement | variant 3 | 17.29 | 23.20 | 22.82 | 18.34 | 15.76 | 22.60 |
| limit_cycle_agreement (%, at most 20) | as built | 35.62 | 3.99 | 19.95 | 20.67 | 37.15 | 19.92 |
| limit_cycle_agreement | variant 3 | 33.61 | 1.88 | 44.18 | 41.06 | 18.38 | 21.82 |

lock_error_ps stayed within 5.4 to 9.8 ps and power within 0.92 to 2.19 mW. The model bench's rows held at every corner (bandwidth 9.34 to 10.87 MHz, peaking at most 0.156 dB, lock_time at most 2.43 µs, track_quiet 0%, jitter_ps 1.787 ps at ss).

## Fix

The third variant is taken in circuits/divider.sp at commit 32ba4b1: the fbb pull-down has 4 fins and the inverter ahead of it 3. It was held back at first because model_agreement then missed at ss and ff with wire_scale 1 (23.20 and 22.82% in the runs above). That miss came from the comparison's model, which left out the UP pulse that moves its own fb edge and the fine codes that the transistor run replays (failure note "Comparison's model left out the loop's own fb edge"). With the model mended, the loop bench meets model_agreement, static_phase_error and loop_code_settles at every corner and wire scale (Closed loop, section 6).
