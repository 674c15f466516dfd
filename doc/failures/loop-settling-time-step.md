# Settling run and fits stopped on a collapsed time step

## Cause

The settling run took 1.66 CPU seconds a nanosecond at typical with a 3 ps maximum step (40,720 time points in 120 ns), which puts the whole run near 10 minutes against the 5 in the budget. Device evaluation of the reference buffer, PFD, flop and 42 line drivers took 86% of it. A larger step stopped with "Timestep too small" within the first 100 ps at 8, 10 and 20 ps, with trap, with trap damped by xmu = 0.4, and with a 50 ps d_cosim delay. The fit decks stopped the same way at 6 ps (on ph0, at a band change) and at 20 ps (on the reference buffer).

## Fix

A 5 ps step passed both fits and the first 30 ns of the settling run at typical, at 1.1 CPU seconds a nanosecond, but the whole settling run then stopped at 53.8 ns, just after run rose. The fits and the settling run therefore share trap with a 3 ps maximum step, as the transistor run does, and the settling run costs about 10 CPU minutes. No fit falls back to another method or step, so a collapse at another corner stops the bench.

At ff_0p735v_m40c (commit 7f044bd) the settling run stopped with "Timestep too small" at 61.2 ns, just after run rose, with the 3 ps step that passed at typical. The loop bench has no settling or transistor run figure at that corner yet.
The same deck with a 2 ps step stopped earlier, at 19.95 ns on the supply source's current, so a smaller step alone does not cure it. No fix is in place.
