# Flop offset search in one shared transient was slower than one sample at a time

## Cause

The 30 mismatch samples of the flop were first put in one deck, each with its own drivers and skews, so that a round of the search took one transient. The first round took over 2.5 CPU minutes at typical, more than one sample at a time, because every sample's source edges fall at their own times and each one cuts the time step of all 30. A maximum step above 3 ps stopped on the reference source node (refs), also with 2 to 50 fF on the source nodes and with gear. A search at a 1.25 ns period halved the cost but moved the flip by 0.25 ps against 2.5 ns.

## Fix

Each sample runs alone at the 2.5 ns period with a 2 ps maximum step. The first sample searches ±4 ps in three rounds of one early lead-in cycle and four tries, which ends on an interval of 0.13 ps and gives the path difference between the source and pin skews. The other 29 try nine skews 0.3 ps apart within ±1.5 ps of its flip in one round. At 3 ps the second sample's second round stopped on refs, so the step stays at 2 ps. The search with two rounds for every sample took 8.25 CPU minutes at typical and gave |mean| + 3σ = 2.11 ps, against 2.13 ps from the sweep of the first loop bench.

The search then stopped at ff_0p735v_m40c, which is recorded in doc/failures/loop-flop-ff-time-step.md.
