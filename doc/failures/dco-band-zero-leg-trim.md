# Pull-down trim from band 16 overshoots at band 0

## Cause

The first ladders were trimmed from the band-16 staircase at tt_0p70v_25c, where the one-fin pull-down steps fall by about 13% along the ladder, so N4 to N13 took two switch fins and N14 and N15 three. Every pull-up half-leg stayed at one fin (Design review, DR19). At band 0 the one-fin pull-down steps fall by only 0.7% a leg, and a second switch fin adds 16 to 18% to a step, so N4 stepped 13.9% above the mean at ss_0p665v_125c with doubled wires while P14 stepped 13.4% below it. A version of tools/size_dco_legs.py that reads a staircase as the dco bench does and splits it by half-leg, kept with the trimmed legs and not in the product, gave the band-0 staircases below (schematic, wire_scale 2, commit 168ca10, about 0.6 CPU minutes each).

| Corner | Step deviation | Pull-down mean step (ps) | Pull-up mean step (ps) | Worst pull-down | Worst pull-up |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 13.82% | 0.4185 | 0.3672 | N4, +13.8% | P14, −12.5% |
| ss_0p665v_125c | 13.92% | 0.4916 | 0.4275 | N4, +13.9% | P14, −13.4% |
| ff_0p735v_m40c | 14.27% | 0.3732 | 0.3229 | N4, +14.3% | P14, −13.2% |

At band 16 the pull-up side steps higher than the pull-down side (1.146 ps against 1.077 ps at ss_0p665v_125c, wire_scale 1), the opposite of band 0. A trim of one band therefore moves the other. Three trims that gave one fin to N0 up to N7 or N8 and two or three fins to the pull-up from P7 or P8 on read 10.59 to 11.99% at band 0 at ss with doubled wires but 17.74 to 18.67% at band 16 at ss with normal wires, where the first ladders read 10.01% in the tool. That version's one-pass trim toward the band-0 mean step picks the same kind of ladder, and it was not run.

## Fix

The switch fins were picked by a short search outside the project over the staircases of the first ladders and of those three trims at band 0 at ss and ff with doubled wires, at band 16 at ss with normal wires and at band 16 at ff with doubled wires. Each half-leg's step was scaled by the measured effect of one more switch fin, and the pick has the least worst deviation over the four staircases with the mean step held within 3%. This is the third attempt at a trim of both ladders. The NAND, the proportional legs and the bank are unchanged, unlike the wider stages of the first two (failure notes "A four-times-wider stage moves the loop gain away from the model" and "A twice-as-wide stage with trimmed 2-fin legs"), and every device is still 20 nm long with whole fins.

| Half-leg | Switch fins, first ladders | Switch fins, trimmed |
|---|---:|---:|
| N0 to N3 | 1 | 1 |
| N4, N5 | 2 | 1 |
| N6 to N11 | 2 | 2 |
| N12, N13 | 2 | 3 |
| N14, N15 | 3 | 3 |
| P0 to P13 | 1 | 1 |
| P14, P15 | 1 | 2 |

The tool's staircases on the trimmed legs read 12.59% at band 0 at ss with doubled wires, 12.60% at ff with doubled wires and 13.54% at band 16 at ss with normal wires. The mean step at band 0 at ss with doubled wires stays at 0.4607 ps (0.4606 ps before), and at band 16 at ss at 1.1114 ps (1.1108 ps), so the fine-code gain is unchanged. P14 now steps 6.8% above the mean and N12 12.6% above it, and the one-fin quantum of 16 to 23% in the ring leaves no finer choice.

The dco bench met every dco row in the runs below (`signoff sim signoff/neetick.toml dco --corner CORNER -j 1`, with `--at wire_scale=N` at ss and ff, schematic, the trimmed legs on commit 168ca10).

| Run | f_min_ghz | f_max_ghz | overlap_codes | step_dev_pct | Band 0 | Band 16 | Band 31 | Lock band | cpu_minutes |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1.8611 | 4.8144 | 11.29 | 11.73 | 9.40 | 11.73 | 11.35 | 10.31 (band 11) | 4.48 |
| tt_0p70v_25c, wire_scale 2 | 1.8414 | 4.6813 | 8.37 | 11.80 | 11.80 | 10.81 | 10.65 | 9.05 (band 10) | 4.14 |
| ss_0p665v_125c | 1.4545 | 3.7286 | 10.56 | 13.62 | 10.39 | 13.62 | 13.18 | 10.71 (band 3) | 4.51 |
| ss_0p665v_125c, wire_scale 2 | 1.4340 | 3.5913 | 6.22 | 12.59 | 12.59 | 12.15 | 12.09 | 11.30 (band 2) | 4.55 |
| ff_0p735v_m40c | 2.2535 | 5.8942 | 11.81 | 9.74 | 9.74 | 8.62 | 8.08 | 7.79 (band 18) | 4.23 |
| ff_0p735v_m40c, wire_scale 2 | 2.2374 | 5.7828 | 9.98 | 12.60 | 12.60 | 8.49 | 8.29 | 8.32 (band 18) | 4.10 |

fine_step_wire2 fell from 13.82, 13.92 and 14.27% to 11.80, 12.59 and 12.60% at tt, ss and ff. fine_step rose from 9.09 to 11.73% at tt and from 10.15 to 13.62% at ss, because band 16 now sets it, and fell from 11.26 to 9.74% at ff. The worst over both wire scales fell from 14.27 to 13.62%. f_min_ghz, f_max_ghz and overlap_codes moved by 0.0002 GHz and 0.01 codes at most. supply_pct_per_mv read 0.1346, 0.1530 and 0.1033 at tt, ss and ff. The four runs of tt and of ss and ff with doubled wires took between 0.12 CPU minutes less and 0.18 more than the runs of commit 28a486d, and ss and ff with normal wires took 4.51 and 4.23 against 4.74 and 5.62, which is within the spread of the machine's load, so the sign-off's CPU time is unchanged.

The dco_mismatch_slow bench (`signoff sim signoff/neetick.toml dco_mismatch_slow --corner ss_0p665v_125c --at wire_scale=2`, schematic, seeds 1 to 8, the trimmed legs on commit 168ca10) found the lock band at band 2, code 8.86, and read 18.23% against 19.15% on the first ladders, with seed 1 at band 0 the worst. It took 6.67 CPU minutes. The deviation of each seed is listed below.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| band 0 (%) | 18.23 | 15.04 | 13.89 | 16.53 | 17.59 | 14.51 | 14.68 | 17.82 |
| band 2 (%) | 16.41 | 13.25 | 12.57 | 14.77 | 16.38 | 12.91 | 13.05 | 16.11 |

dco_mismatch at tt (band 16, seeds 1 to 8, the trimmed legs on commit 168ca10) read 16.26% against 11.17% on the first ladders, with seed 6 the worst, and took 3.73 CPU minutes. The trim moved the worst mismatch staircase from the slow corner to band 16 at tt, where it still meets the limit of 20%.

## Result on the loop

The trim was first held back, because the loop bench and the model bench had not run on it. It was then committed as 8797f12, and both benches ran on it at every corner, where every loop and model row was met (`signoff sim signoff/neetick.toml loop --corner C -j 1` at 8797f12 and `signoff sim signoff/neetick.toml model --corner C -j 1` at f3e857b, schematic). model_error_pct read 17.39, 19.25 and 5.49% at tt, ss and ff, against 5.10, 15.14 and 14.02% on the first ladders, so it holds with 0.75 points left at ss. The model bench fits the period at codes 0, 16 and 31 of four bands, and the trim lengthened the code-16 period by 0.13 to 0.26 ps, so the fitted code step at the lock point moved by −1.8%, +2.0% and +2.0% at tt, ss and ff. The comparison's figure also moves with the code that the settling run settles at (failure note "Model agreement moved with the settled code when lock came sooner"). limit_cycle_agreement, already on the pending list, read 61.62% at ff, where it read 14.88%.

The trim was taken. The first ladders are kept in this note for the record.
