# Flop search stops on the reference source node at ff

## Cause

At ff_0p735v_m40c the flop search of the loop bench stopped with "Timestep too small" on refs, the node between the 100 Ω reference source resistor and the reference line driver, three times in a row:

| Commit | Integration | First step | Stopped at |
|---|---|---|---|
| 845de93 | trap, 2 ps maximum | 1 ps | sample 1, third round, 5.03 ns, a ref edge |
| ad40bce | trap, 2 ps maximum | 0.1 ps | sample 2, first round, 14.57 ns |
| ff56c56 | gear, 2 ps maximum | 1 ps | sample 7, first round, 1.30 ns, the first ref edge |
| 7f044bd | gear, 2 ps maximum | 1 ps | the same as at ff56c56 |

Each failing deck passed when rerun with the next setting, so the collapse depends on where the edges fall rather than on one setting. The first loop bench stopped the same way at ff in its second flop sample (doc/loop.md, section 8). The fits passed at ff (band 17, code 18.51 for 3.2 GHz). At 7f044bd the bench ran on past the failed search, and the settling run then stopped too (doc/failures/loop-settling-time-step.md).

## Fix

None yet, and the loop bench has no figure at ff_0p735v_m40c. From commit f1ac7c3 on, a failed search leaves static_error_ps without a figure and the bench runs on to its other figures, then exits with an error. The next step is to give refs, fbs and fbbs a real source capacitance and a smooth source edge, so that no breakpoint of a source falls within a picosecond of another, and to rerun the search at ff.
