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

Each search deck now drives refs, fbs and fbbs from B sources with tanh edges through the same 100 Ω, with 5 fF of source capacitance on each of the three nodes, and runs with chgtol = 1e-16 C. A tanh edge has the 10 to 90% time of the 15 ps ramp it replaces and sets no breakpoint, so the edges of two sources never force a step between them. The method (gear) and the 2 ps maximum step are unchanged.

The sources alone did not cure the search. The decks below were run at ff_0p735v_m40c, each on its own, at commit a39a68c with the changes named.

| Deck | Change | Result |
|---|---|---|
| seed 7, first round | none | stopped at 1.30 ns on refs |
| seed 7, first round | 5 fF on refs, fbs and fbbs | ran to its end |
| seed 7, first round | tanh sources | ran to its end |
| seed 7, first round | chgtol = 1e-16 C | ran to its end |
| seed 4, first round | tanh sources and 5 fF | stopped at 13.87 ns on refs |
| seed 4, first round | the same and reltol = 1e-3 | ran to its end |
| seed 8, first round | tanh sources, 5 fF and reltol = 1e-3 | stopped at 11.81 ns on refs |
| seed 4 and seed 8, first round | tanh sources, 5 fF and chgtol = 1e-16 C | ran to their end |
| seed 4, first round | tanh sources, 5 fF and a 1 ps step, or trap | ran to its end |

The stops that were looked at (seeds 7 and 8) came as the input of the driver behind the flop crossed about 0.4 V. The default chgtol of 1e-14 C is larger than the whole charge of these nodes, so the truncation error never shortened a step, and the likely cause is that a whole step across a switching driver left Newton with no solution. With chgtol = 1e-16 C the whole search ran to its end at ff_0p735v_m40c and at tt_0p70v_25c in the loop bench at commit ce00efe. The decks above took 20 to 40% more CPU time with it, and the whole search at tt_0p70v_25c took 3.40 CPU minutes, about as before.
