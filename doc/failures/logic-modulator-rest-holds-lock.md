# A noiseless rest beside a whole code held lock off

## Cause

With the target a few hundredths of a code above or below a whole code, the first-order modulator puts out the same code for about 1/0.03 = 33 cycles at a time, and without noise the flop's decisions follow that pattern. Noiseless, ff_0p735v_m40c at divide by 8 (target at code 18.03 of band 18) held lock only from cycle 1323 (3.31 µs), with the logic of commit 0779f47 (Logic, section 11.4). The lock time row read within 3 µs only because the edge blocks' white noise bound broke the pattern up.

With the repeated-window gear rule alone, on the typed-in model parameters, lock came within 1195 cycles in a noiseless sweep of 14 fractions at every corner and ratio, but 2 of 144 seeded runs with a walk alone (0.225, 0.20 and 0.168 ps a cycle at tt, ss and ff, no edge noise) took 1227 cycles (ff_0p735v_m40c, divide by 8, seeds 5 and 13). Their traces showed ACQUIRE done by cycle 939 and the code resting at 18, and then nine windows in TRACK with 11, 22, 22, 11, 26, 11, 27, 9 and 20 early decisions. None was one-sided, and none but the last was balanced, which lock then needed.

## Attempts

These runs were made with short scripts outside the project that build the same cases as studies/logic_lock_time.py, on the typed-in parameters of every corner, seed 1 for the noiseless sweeps. The scripts were not kept.

| Attempt | Noiseless, worst over corners, ratios and fractions | Other effect |
|---|---|---|
| first-order modulator, logic of commit 5173e55 | 1323 cycles (ff, divide by 8, the model's own target) | |
| a one-bit LFSR (x^15 + x^14 + 1) added to the fraction at the modulator's input | 1291 cycles at the same case | the run length is set by the fraction, so one LSB of 2^-14 leaves it |
| second-order MASH 1-1, code held to 0 to 31 | 1003 cycles | quantization of the noiseless loop, worst fraction, 2.52, 2.19 and 2.69 ps at tt, ss and ff against 1.79, 1.57 and 1.92 for the first order; all 11 noiseless gear cases of the logic bench settled at 2.34 to 2.75 ps rms against their limit of 2.0 ps, so logic_settled missed |
| first-order modulator, repeated-window gear rule, lock on a balanced window | 1195 cycles (tt, divide by 7, fraction 0.1) | 2 of 144 walk-only runs over 1200 cycles |

## Fix

The first-order modulator is kept, and the lock and gear windows accept its pattern. Besides the repeated-window gear rule, lock now rises at the end of any TRACK window that is not one-sided, where it waited for a balanced one. A window that is not one-sided already means the error crossed the flop's threshold at least four times, and the ACQUIRE window that hands over to TRACK is itself not one-sided, so lock comes after two such windows in a row. A balanced window is still what lowers a raised gear. `PYTHONPATH=. python3 studies/logic_lock_time.py --noise-ps 0 --seeds 1 --fractions 0 0.01 0.02 0.03 0.05 0.1 0.3 0.5 0.7 0.9 0.95 0.97 0.98 0.99` at commit 84e6f62 gave a worst of 1035 cycles (2.59 µs, ff, divide by 6, fraction 0.03), and the same study with `--noise-ps 0.25` gave 1035 cycles over 144 runs. The logic bench's noiseless cases at fractions 0.03 and 0.97 lock within 1035 cycles at every corner and ratio, and the model bench takes lock_time_us as the worse of the edge noise at its bound and at zero (Loop model, section 6).
