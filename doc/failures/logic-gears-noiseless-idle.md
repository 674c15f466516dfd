# Noiseless gear sweep rests on one side of the flop at a fraction of 0.95

## Cause

The logic bench case gears_0.95_0.0ps (target code 16.95, no flop noise, typed-in tt model) ends with one lol and 2.72 ps rms of settled error against 2.0. Its trace shows why. The proportional path holds a standing error wherever the mean code is off the target, and the integral path moves the code until that error sits on the flop's threshold. With the tt flop offset of −1.30 ps and the proportional slope of 0.15, the threshold is reached with the mean code 0.05 above the target, at 17.00. There the accumulator's fraction is within a few Ki of a whole code, so the first-order modulator puts out 17 on every cycle, and the error rests at −1.31 ps, 0.01 ps on the early side of the threshold. Every decision is early until the accumulator has gone far enough below 17 for one 16 to come out, which takes 35 to 85 cycles at Ki = 2^-12. Two such runs in successive 32-cycle windows set lol. With 1.5 ps of flop noise the same target locks with no lol and 1.39 ps rms, and every other fraction of the noiseless sweep passes, because there the resting code is not whole and the modulator dithers.

## Attempts

| Attempt | Run | Result |
|---|---|---|
| Last gear 2^-10 (GAIN reset value) | model bandwidth and peaking with the typed-in parameters of every corner, computed with the model's jitter transfer | bandwidth 12.84, 13.22 and 13.03 MHz at tt, ss and ff against 12.5, peaking 2.05 dB at ff against 2, so not tried further |
| Last gear 2^-11 | logic bench cases gears_*_0.0ps and gears_0.95_1.5ps at commit f8add2f with the register's reset value changed | gears_0.95_0.0ps still ends in lol, 2.87 ps rms; the model gives 12.15 MHz at ss against 12.5 |
| A one-sided window in TRACK takes Ki up two gears (to 2^-8) for the next window, a balanced one returns it to the last gear | the same cases at commit f8add2f with rtl/sequencer.sv changed | gears_0.95_0.0ps still ends in lol at cycle 722, 2.50 ps rms, because the resting runs outlast the faster window too |

## Fix

lol in TRACK now needs four one-sided windows in a row (Logic, section 7). A resting run of one sign lasts at most about sqrt(2/Ki), 91 cycles at 2^-12, which can fill three windows but not four, while a real loss of lock keeps one sign far longer. With this rule and the typed-in parameters of the first-cut DCO, the case set no lol and held 1.02 ps rms, but lock never rose, because the resting pattern gave no balanced window in TRACK. With the typed-in parameters of the 20 nm DCO (commit 2d0594a) the logic bench passed every case, gears_0.95_0.0ps with lock from cycle 338 and 1.41 ps rms. The same rule let the model bench's lock at 3.2 GHz hold at ff_0p735v_m40c, where the loop rested at code 18 of band 18 for a target at 18.03 and two windows had set lol again and again. A rest that gives no balanced window in TRACK can still hold lock off, and no case of the logic bench shows it at present.
