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
