# Limit-cycle model on the steepest phase's transfer

## Attempt

The first comparison's model took D(e), the PFD-to-leg transfer, from the steepest of the eight arrival phases of the transfer deck, on the view that the loop's pulses see the largest gain there. The settling run and the model's closed loop were started from the same band, preset code and GAIN gears (2^-4 and 2^-5), without noise, and their rms about the mean over the last 64 cycles was compared.

## Result

The settling run read 3.147, 1.736 and 3.012 ps rms at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c, and the model 2.295, 2.067 and 3.201 ps, so limit_cycle_error_pct was 27.1, 19.1 and 6.3% against the project row's 20. The tt figure is the loop bench's own output at commit f95c258 (27.07%), and the ss and ff figures were replayed in Python from the saved transfer and settling runs of commit b0f324c with the period fit run again at each corner.

## Cause

The loop's pulses arrive one divider delay after the ph0 edge that made fb, not at the steepest phase, so the model's loop gain was off. With this D(e) model_error_pct read 17.15, 12.05 and 4.75%. The version was replaced by the arrival phase's D(e) (failure note "Limit-cycle model on the loop's arrival phase"). Its worst corner (27.1%) is still the smallest of the three attempts, but its 19.1% at ss and 6.3% at ff lie inside the spread of the 64-cycle figure itself (failure note "Limit-cycle comparison misses at ss and ff").
