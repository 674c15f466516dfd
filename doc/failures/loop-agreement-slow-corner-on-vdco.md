# Model agreement missed at the slow corner on vdco

## Cause

With the ring, its banks and its legs on vdco and the loop's fits waiting for vdco, the loop bench read model_error_pct 30.01% at ss_0p665v_125c, against 8.63% at tt and 5.33% at ff (`signoff sim signoff/neetick.toml loop --corner C` at commit 9ec0502, schematic). On the ring on vdd it read 8.93% at ss (abc4d20). The +150 ps step sets the figure: the transistors decay at 0.8750 a cycle and the model at 0.9039. The −150 ps step agrees (0.8675 and 0.8774). vdco stayed within 0.1 mV through both steps in the transistor run, so the regulator's own response is not in the error.

The transfer that the comparison takes (skews −120, −40, −3, +3, +40 and +150 ps at the loop's arrival phase 0.304) gives gains of 0.103 to 0.127 on the DN side and up to +40 ps, but 0.106 at +150 ps, while the transistor run's first cycles after the +150 ps step move by 0.115 to 0.14 of the error.

The transfer deck cut that pulse short. The PFD takes UP and DN from its flops' set nodes, and each set node is a NAND with its own clock, so it returns high when the clock falls as well as at the clear. The transfer's events hold ref and fb high for 0.55 ring cycles (172 ps at 3.2 GHz). At ss the clear ends the pulses at the legs 118 ps after fb reaches its pin, so on the +150 ps event ref fell first and ended UP 77 ps later, 20.6 ps before the clear would have (UP 182.8 ps wide where the skew and the reset give 205.5 ps). In the loop ref and fb stay high for half a reference period, and no pulse is cut. At tt and ff the PFD and its drivers are faster, so less of the pulse was cut. Their pulse widths under the 0.55 cycle were not read, but their figures fell as well once the inputs were held longer (8.63 to 7.58% and 5.33 to 2.85%).

## What was tried

The rows up to the later first step were judged on the run's kept comparison inputs (comparison.json) with the model as it is, and their transfer runs were scratch runs of neetick.fit.transfer_at on the same corner files. The two rows with a new D(+150 ps) were judged the same way on the rerun at 485eb77. Only the last row is taken.

| Change | ss | tt | ff |
|---|---:|---:|---:|
| as built | 30.01% | 8.63% | 5.33% |
| the +150 ps event with fb, not ref, at the arrival phase, as the ring sets fb in the loop: D(+150 ps) 16.41 ps against 15.93 | about the same | | |
| nine skews, −120, −80, −40, −3, +3, +40, +80, +120 and +150 ps | 39.45% | 7.27% | 2.27% |
| divider delay in the step map's early-advance lead set to 0, 50 and 150 ps (95 ps as built) | 37.67, 50.97 and 19.97% | | |
| the first step 8 reference cycles after run rises in place of 4, so that the start-up error has decayed (a copy of ee6b82a, `signoff sim signoff/neetick.toml loop -j 3`) | 24.11% | 8.66% | 8.44% |
| as built, rerun at 485eb77 (`signoff sim signoff/neetick.toml loop --corner ss_0p665v_125c`) | 30.01% | | |
| D(+150 ps) from the scratch run below, 18.54 ps in place of 15.95, on the kept inputs of that rerun | 8.75% | | |
| the same with D(−120 ps) at 12.99 ps in place of 12.32 | 7.63% | | |
| the one-phase transfer's inputs held high for 1.5 ring cycles, f12fd27 (taken) | 7.41% | 7.58% | 2.85% |

The divider-delay row shows that the figure at ss hangs on the first cycle after the +150 ps step, where the error of 171.8 ps exceeds the divider and leg delays (95 and 64 ps) and the model lets the UP pulse advance the ph0 edge that makes fb. At ss the error before the first step is still 26 ps, left from the ring running 1.4% fast while vdco came down from its run-low level of 575.5 mV to 568.9 mV in the first two reference cycles, where tt and ff start within 2.5 mV.

The long-pulse check was a scratch run of the transfer deck (neetick.transfer.free_run and deck at 485eb77's tree) at ss, band 2, code 14 and the loop's arrival phase 0.304, with one event every 14 ring cycles and the ring's shift read 1 to 12 cycles after each. The shift held within 0.3 ps from the second cycle to the twelfth, so nothing in the ring or on vdco keeps acting after a pulse and the transfer's read two cycles on stands for the loop's fb edge eight cycles on. Its gains are listed below, read two cycles on.

| Event | Inputs high 0.55 cycle | Inputs high 1.5 cycles |
|---|---:|---:|
| +40 ps, ref at the arrival phase | 0.1270 | 0.1269 |
| +150 ps, ref at the arrival phase | 0.1060 (UP 182.8 ps) | 0.1236 (UP 205.5 ps) |
| +150 ps, fb at the arrival phase | 0.1091 | 0.1295 |
| −120 ps | | 0.1082 |
| −150 ps | 0.0887 (DN cut by fb's fall) | 0.1071 |
| +600 ps | 0.0376 (UP cut at 183.4 ps) | |

With whole pulses the +150 ps gain of 0.124 lies between the fits' held-on kup of 0.1254 and the first transistor cycles after the step. The model's +150 ps trajectory then follows the transistors' within 1 ps at every cycle.

## Fix

neetick.transfer.measure_at holds ref and fb high for 1.5 ring cycles on every event (LONG_HIGH_TIME), and reduce_at fails unless both inputs of every event fall after its UP and DN pulses have ended at the legs. The eight-phase transfer of the model bench keeps 0.55 cycles, because its ±40 ps pulses end at the clear. At ss the +40 ps UP pulse ended at the legs 10.9 ps before ref fell at its pin, and a cut would have ended it 77 ps after that fall. At f12fd27 the loop bench read model_error_pct 7.58, 7.41 and 2.85% at tt, ss and ff (`signoff sim signoff/neetick.toml loop --corner ss_0p665v_125c` in this tree and `--corner tt_0p70v_25c,ff_0p735v_m40c -j 2` on a clone of the same commit, schematic), and every other loop row kept its figure but limit_cycle_agreement. That row moved from 30.77 to 40.54% at tt, 4.42 to 3.61% at ss and 31.00 to 30.99% at ff, because the model's limit cycle at tt swings from 3.52 to 4.36 ps with a change of 0.05 ps in either ±3 ps point of the transfer, and those points moved by hundredths of a picosecond with the inputs' later fall. The D(+150 ps) point moved from 15.95 to 18.63 ps at ss, and the ±3 and ±40 ps points there by under 0.01 ps. No circuit changed, so the regulator rows were not rerun. `signoff sim signoff/neetick.toml loop --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c -j 3` at aa62805, which drops an unused helper of the transfer, gave the same figures at every corner.

The error of 26 ps before the first step at ss, left from vdco's start-up, is still there. With the whole UP pulse the model follows that step without the later first step, so STEP_AFTER stays at 4.
