# Offset sweep read the first cycle after start-up

A 30-seed run of offset_samples at tt_0p70v_25c with 0.02 ps steps over ±0.2 ps gave −1.45 ps for seed 5, and a run with 0.1 ps steps over ±1 ps gave −1.69 ps for the same seed. The other 29 seeds agreed to within 0.05 ps. The first sweep for seed 5 began at −1.50 ps and flipped after its first cycles, although −1.69 ps lies outside that sweep, so the first decision after start-up is the likely cause.

Every sweep now begins with two cycles 5 ps to the early side, and their decisions are dropped. The rerun with 0.1 ps steps moved no seed by more than 0.005 ps.
