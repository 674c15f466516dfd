# Limit-cycle model on the loop's arrival phase

## Attempt

D(e) was measured at the phase at which the running loop's PFD pulses arrive, one divider delay after the ph0 edge that made fb (commit b0f324c). This is the version the loop bench still runs, because it brought the model's loop gain within 1.7% of the transistor run's at every corner.

## Result

The loop bench at b0f324c (`signoff sim signoff/neetick.toml loop --corner C`, one run a corner) read limit_cycle_model_ps 3.126, 2.775 and 2.265 against the settling run's 3.147, 1.736 and 3.012 ps at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c, so limit_cycle_error_pct was 0.7, 59.8 and 24.8%. model_error_pct fell from 17.15, 12.05 and 4.75 to 13.61, 10.90 and 14.05%.

With the design as it stands (the divider's matched fb and fbb stage, the settling run stopped after 64 edges of lock), the same comparison reads 36.26, 7.73 and 24.90% (loop bench in the two-core `.ci/run` at 7cb322c).

## Cause

The better loop gain did not bring the limit cycle with it. A noiseless bang-bang loop with a first-order modulator does not settle to one periodic cycle within the run, so the figure moves from corner to corner and commit to commit by more than the row allows (failure note "Limit-cycle comparison misses at ss and ff").
