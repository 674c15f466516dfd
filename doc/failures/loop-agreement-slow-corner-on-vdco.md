# Model agreement missed at the slow corner on vdco

## Cause

With the ring, its banks and its legs on vdco and the loop's fits waiting for vdco, the loop bench read model_error_pct 30.01% at ss_0p665v_125c, against 8.63% at tt and 5.33% at ff (`signoff sim signoff/neetick.toml loop --corner C` at commit 9ec0502, schematic). On the ring on vdd it read 8.93% at ss (abc4d20). The +150 ps step sets the figure: the transistors decay at 0.8750 a cycle and the model at 0.9039. The −150 ps step agrees (0.8675 and 0.8774). vdco stayed within 0.1 mV through both steps in the transistor run, so the regulator's own response is not in the error.

The transfer that the comparison takes (skews −120, −40, −3, +3, +40 and +150 ps at the loop's arrival phase 0.304) gives gains of 0.103 to 0.127 on the DN side and up to +40 ps, but 0.106 at +150 ps, while the transistor run's first cycles after the +150 ps step move by 0.115 to 0.14 of the error.

## What was tried

Each was judged on the run's kept comparison inputs (comparison.json) with the model as it is, and the transfer runs were scratch runs of neetick.fit.transfer_at on the same corner files. None is taken.

| Change | ss | tt | ff |
|---|---:|---:|---:|
| as built | 30.01% | 8.63% | 5.33% |
| the +150 ps event with fb, not ref, at the arrival phase, as the ring sets fb in the loop: D(+150 ps) 16.41 ps against 15.93 | about the same | | |
| nine skews, −120, −80, −40, −3, +3, +40, +80, +120 and +150 ps | 39.45% | 7.27% | 2.27% |
| divider delay in the step map's early-advance lead set to 0, 50 and 150 ps (95 ps as built) | 37.67, 50.97 and 19.97% | | |
| the first step 8 reference cycles after run rises in place of 4, so that the start-up error has decayed (a copy of ee6b82a, `signoff sim signoff/neetick.toml loop -j 3`) | 24.11% | 8.66% | 8.44% |

The divider-delay row shows that the figure at ss hangs on the first cycle after the +150 ps step, where the error of 171.8 ps exceeds the divider and leg delays (95 and 64 ps) and the model lets the UP pulse advance the ph0 edge that makes fb. At ss the error before the first step is still 26 ps, left from the ring running 1.4% fast while vdco came down from its run-low level of 575.5 mV to 568.9 mV in the first two reference cycles, where tt and ff start within 2.5 mV.

## Fix

None yet. The row is missed at ss and the sign-off fails on it. A later first step took ss from 30.01 to 24.11%, so about a third of the miss is the start-up error, and the +150 ps step still decays at 0.8660 on transistors against 0.8921 in the model there. The next step is a check of the step map's early advance against a transistor run of one long UP pulse at ss.
