# Settling run and fits stopped on a collapsed time step

## Cause

The settling run took 1.66 CPU seconds a nanosecond at typical with a 3 ps maximum step (40,720 time points in 120 ns), which puts the whole run near 10 minutes against the 5 in the budget. Device evaluation of the reference buffer, PFD, flop and 42 line drivers took 86% of it. A larger step stopped with "Timestep too small" within the first 100 ps at 8, 10 and 20 ps, with trap, with trap damped by xmu = 0.4, and with a 50 ps d_cosim delay. The fit decks stopped the same way at 6 ps (on ph0, at a band change) and at 20 ps (on the reference buffer).

## Fix

A 5 ps step passed both fits and the first 30 ns of the settling run at typical, at 1.1 CPU seconds a nanosecond, but the whole settling run then stopped at 53.8 ns, just after run rose. The fits and the settling run therefore shared trap with a 3 ps maximum step, as the transistor run did, until commit ce00efe. No fit falls back to another method or step, so a collapse at another corner stops the bench.

At ff_0p735v_m40c (commit 7f044bd) the settling run stopped with "Timestep too small" at 61.2 ns, just after run rose, with the 3 ps step that passed at typical. The same deck with a 2 ps step stopped earlier, at 19.95 ns on the supply source's current, so a smaller step alone did not cure it.

From commit ce00efe on, every run of the loop bench drives ref_in through its 50 Ω from a B source with tanh edges (the 10 to 90% time of the 50 ps ramp, no breakpoints) and carries 40 fF of source capacitance on ref_in. The transistor run's code lines are tanh sources too. The fits, the settling run and the transistor run share trap with a 2 ps maximum step, and no run falls back to another method or step.

The source change alone did not cure the collapse at ff_0p735v_m40c. The variants below were scratch copies of the settling deck of commit a39a68c at that corner, each run once. The stops after the first reference edge came as ref crossed about 0.4 V or, in the deck as run, while the PFD's clear chain switched.

| Settling deck variant (trap, 3 ps unless named) | Stopped at |
|---|---|
| as run | 73.82 ns |
| logic outputs through 1 kΩ and 2 fF | 73.82 ns |
| tanh reference | 61.24 ns |
| 40 fF on ref_in | 63.75 ns |
| tanh reference and 40 fF on ref_in | 1.246 ns |
| the same, logic outputs through 1 kΩ and 2 fF, supply behind 0.05 Ω with 100 pF | 1.246 ns |
| the same as the fifth row, logic's reference input on ground | 1.246 ns |
| the same as the fifth row, with reltol 1e-4, trtol 1, itl4 100 or abstol 1e-10 | 3.746 ns (reltol), 1.246 ns (others) |
| gear | 53.74 ns |
| trap with xmu = 0.4 | 63.74 ns |
| tanh reference and 40 fF on ref_in, gear | 51.25 ns |
| tanh reference and 40 fF on ref_in, chgtol = 1e-16 C | no stop in the first 60 CPU seconds, not run further |
| tanh reference and 40 fF on ref_in, 2 ps | ran to held at 368.8 ns, 358 CPU seconds |

The transistor run at ff_0p735v_m40c (band 16, code 16.845) stopped on ref_in at 6.29 ns with its PWL reference, at 28.73 ns with the tanh reference and 40 fF, at 1.25 ns with 150 fF, and at 13.75 ns with 40 fF and chgtol = 1e-16 C. With the tanh reference, 40 fF and a 2 ps step it ran to its end in 460 CPU seconds. The fit at band 16 with the tanh reference, 3 ps and chgtol = 1e-16 C stopped at 6.25 ns on the reference buffer's inner node, and passed with 2 ps.

The whole loop bench then ran to its end at every corner at commit ce00efe and met its rows there. The 2 ps step makes every trap run longer, and the whole bench took 21.0 CPU minutes at tt_0p70v_25c.
