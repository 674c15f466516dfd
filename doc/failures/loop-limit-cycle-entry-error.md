# Limit-cycle model started at the settling run's entry error

## Attempt

The model of the arrival phase's D(e) enters TRACK 68.5, 97.0 and 55.7 ps late at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c, where the settling run enters at −2.9, 61.1 and −32.8 ps. The model's first reference cycle was stretched so that its first error equals the settling run's, to see whether the different entry put the two runs in different parts of the limit cycle.

## Result

Replayed in Python from the saved transfer and settling runs of commit b0f324c, the model read 2.231, 2.775 and 4.003 ps rms over the last 64 cycles against the settling run's 3.147, 1.736 and 3.012 ps, so limit_cycle_error_pct was 29.1, 59.8 and 32.9%. The replay reproduced the bench's own figures of the arrival-phase model to the last digit before the entry was changed.

## Cause

The entry error is not what separates the two runs. In one 2048-cycle model run at each corner, successive 64-cycle windows read 2.05 to 3.13 ps at tt, 1.56 to 2.78 ps at ss and 2.00 to 3.08 ps at ff, and a ±0.3 ps move of the flop offset took the judged window at ss from 2.07 to 2.78 ps. The spread of the figure is wider than the row's ±20% whatever the start (failure note "Limit-cycle comparison misses at ss and ff"). The change was not taken.
