# Limit-cycle comparison misses at ss and ff

## Cause

The loop bench compares the rms about the mean of fb − ref over the settling run's 64 judged cycles (GAIN gears 2^-4 and 2^-5, PRESET half a code low) with the same figure of the model's closed loop started from the same band, preset code and gears. The project row limit_cycle_agreement holds their difference at 20% or less. Three versions of the model were compared with the settling runs of the loop bench at commit b0f324c (`signoff sim signoff/neetick.toml loop --corner NAME`, one run a corner).

| Model | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| settling run, ps rms | 3.147 | 1.736 | 3.012 |
| 1. D(e) of the steepest of eight arrival phases, ps | 2.295 | 2.067 | 3.201 |
| 2. D(e) at the loop's arrival phase (the bench since b0f324c), ps | 3.126 | 2.775 | 2.265 |
| 3. as 2, started at the settling run's first error, ps | 2.231 | 2.775 | 4.003 |
| difference of 1, 2 and 3 | 27.1%, 0.7%, 29.1% | 19.1%, 59.8%, 59.8% | 6.3%, 24.8%, 32.9% |

Row 2 is the bench's own output. Row 1 at tt is the bench's output at commit 6379815, and rows 1 at ss and ff and all of row 3 were replayed in Python from the saved transfer and settling runs of the b0f324c runs, with the period fit run again at each corner. The replay reproduced the bench's row 2 to the last digit. Row 3 stretches the model's first reference cycle so that its first error equals the settling run's (−2.9, 61.1 and −32.8 ps at tt, ss and ff) where the model otherwise enters 68.5, 97.0 and 55.7 ps late.

The figure itself is the problem. A noiseless bang-bang loop with a first-order modulator does not settle to one periodic cycle within 128 cycles, so the 64-cycle rms depends on the start and on fractions of a picosecond in the offsets. In one 2048-cycle model run at each corner (version 2), successive 64-cycle windows read 2.05 to 3.13 ps at tt, 1.56 to 2.78 ps at ss and 2.00 to 3.08 ps at ff, and moving the flop offset by ±0.3 ps moved the judged window of the model from 2.07 to 2.78 ps at ss. That spread is wider than the ±20% the row allows, so no choice of D(e) can be shown to meet it from one 64-cycle window.

## Fix

None yet. The bench keeps version 2, because the PFD pulse of the running loop arrives one divider delay after the ph0 edge that made fb, and the comparison rows then read model_error_pct of 13.61, 10.90 and 14.05% (17.15, 12.05 and 4.75% with version 1). The row stands on signoff/pending with its figures. Version 1 has the smallest worst corner (27.1%), and it is not taken back, because its 19.1% at ss and 6.3% at ff lie inside the same spread. A judged stretch long enough to average the limit cycle (about 512 cycles) would take the settling run from 7.3 to about 30 CPU minutes a corner, an estimate scaled from its 128 cycles, which the CPU budget of 160 minutes does not hold.

## Attempts

Each of the three versions of the table above has its own record: "Limit-cycle model on the steepest phase's transfer", "Limit-cycle model on the loop's arrival phase" and "Limit-cycle model started at the settling run's entry error". signoff/neetick.toml marks the row out of reach with those three records, so it is still run and printed, and stands on signoff/pending with its best figure.

## Sensitivity to the flop offset

With the model built from the loop bench run of commit abfdd44 at tt_0p70v_25c, the judged 64-cycle rms read 2.21, 2.69, 2.20, 2.29 and 2.64 ps with flop offsets of 0, −1.00, −1.30, −1.48 and −1.55 ps (−1.48 ps was the search without mismatch and −1.55 ps the mean of the 30 samples). The offset sets where the dither sits on D(e) and where the judged cycles fall in a limit cycle of about 32 cycles, so the model takes the offset of the settling run's own flop, which has no mismatch.

## Later runs

The row was run again as the loop changed, each time with `signoff sim signoff/neetick.toml loop` at the corners named unless the run says otherwise (schematic, the model fitted at the same corner). The figures are limit_cycle_error_pct in percent, and the designs are named by what changed.

| Run | Design | tt | ss | ff |
|---|---|---:|---:|---:|
| two-core `.ci/run` at 4d4debf | version 2 with D(e) interpolated at the arrival phase between two of eight phases | 0.66 | 59.8 | 24.8 |
| d879d28, three corners at once | D(e) measured at the arrival phase alone, lock on a balanced window | 6.71 | 51.0 | 15.3 |
| loop bench with the change of 0439ca9 | lock on the first TRACK window that is not one-sided, held after 128 edges, earlier flop and first ladders | 20.50 | 27.76 | 14.88 |
| 8797f12 | trimmed fine ladders, earlier flop | 15.09 | 28.62 | 61.62 |
| 47ca948 | shunt flop, first ladders | 14.00 | 6.08 | 0.04 |
| 5f6d03f | shunt flop and trimmed ladders, divider output stage as built | 35.62 | 3.99 | 19.95 |
| copy of ec25a0b with only circuits/divider.sp changed | divider's matched fbb stage, comparison without the in-cycle coupling | 33.61 | 1.88 | 44.18 |
| a034fb8 (tt, ss) and e95362b (ff) | matched divider stage, 64 edges of lock, comparison with the in-cycle coupling | 36.26 | 7.73 | 24.90 |
| 7cb94f7 | UP leg at 18 and 15 fins | 42.41 | 11.78 | 10.03 |
| copy of 5ce66bb | UP leg at 18 and 16 fins | 40.97 | 31.72 | 10.43 |
| two-core `.ci/run` at 7cb322c | the design as it stands | 36.26 | 7.73 | 24.90 |

With doubled wires (`--at wire_scale=2`, or the `make wire2` targets) the row read as listed below.

| Run | Design | tt | ss | ff |
|---|---|---:|---:|---:|
| make wire2 targets at 1814fc6 | earlier flop and first ladders | 112.83 | 12.93 | 24.07 |
| 47ca948 | shunt flop, first ladders | 30.50 | 40.56 | not run |
| make wire2 targets at 3709a44 | shunt flop and trimmed ladders, divider as built | 20.67 | 37.15 | 19.92 |
| copy of ec25a0b with only circuits/divider.sp changed | divider's matched fbb stage, comparison without the in-cycle coupling | 41.06 | 18.38 | 21.82 |
| e95362b | the design as it stands | 33.43 | 7.22 | 10.41 |
| make wire2 targets at 7cb322c | the design as it stands | 33.43 | 7.22 | 10.41 |

The twice-as-wide DCO stage that was not taken read 39.6% at ss and 4.17% at ff (failure note "A twice-as-wide stage with trimmed 2-fin legs").

Over these runs the same corner read from 0.66 to 42.41% at tt, from 1.88 to 59.8% at ss and from 0.04 to 61.62% at ff. Changes of the flop, the ladders, the divider's fb and fbb edges and the proportional legs each moved the figure by more than the row's 20%, in no fixed direction, as the 64-cycle spread of the Cause section predicts. The row misses at tt and ff in the design as it stands and stands on signoff/pending (neetick:spec:limit_cycle_agreement, and wire2-limit-cycle with doubled wires).

The settling run now stops once lock has held 64 edges, 96 cycles after its start, and took 4.31 CPU minutes at tt in the two-core `.ci/run` at 7cb322c. A judged stretch of about 512 cycles would take it to about 25 CPU minutes a corner, scaled from that run.
