# Time step collapse in the band run

## Cause

With the divider replaced by its clock buffer, the band run at tt_0p70v_25c stopped at 1.90 ns with "Timestep too small" on node run, and the gear rerun stopped at the same place. The last inverter of the buffer, which stands for the clocked fins of the divider's flops, drove only the 0.15 fF of a local net. That node was given 2 fF for the flops' clocked nodes, and the deck then ran to its end under trap in 18.6 CPU seconds.

The DCO runs still took the dco bench's step, a fortieth of the fastest band's estimated period and at most 6 ps, and a run whose trap step collapsed was run again with gear. In the model bench at commit 1814fc6 (`signoff sim signoff/neetick.toml model --corner C -j 1`) this happened once in the three corners, in fit_band18 at ff_0p735v_m40c. Every other DCO run, the divider deck and the transfer run ran to their end under trap at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c. Run alone, the trap deck stopped at 1.59 ns on node run, 0.87 ns after run rose, while no source was switching. The run node sits behind 1 kΩ and sees the ring's edges only through the gate capacitance of the NAND inputs, so the collapse is a convergence failure of trap at a 6 ps step rather than a fault of the run input (DCO time-step record).

The same deck was rerun with only the step or the method changed. The periods below are at codes 0, 31 and 16 of band 18.

| Method and maximum step | Result | CPU seconds | Periods (ps) |
|---|---|---:|---|
| trap, 6 ps (as the bench ran it) | stopped at 1.59 ns on run | 4.5 | |
| gear, 6 ps (the bench's rerun) | ran to its end | 13.5 | 326.826, 302.455, 314.075 |
| trap, 5 ps | ran to its end | 10.2 | 326.429, 302.103, 313.710 |
| trap, 3 ps | ran to its end | 12.6 | 326.299, 301.971, 313.583 |
| trap, 2 ps | ran to its end | 16.6 | 326.251, 301.922, 313.530 |
| trap, 2 ps, reltol 1e-3 | ran to its end | 15.1 | 326.251, 301.922, 313.529 |
| trap, 1 ps | ran to its end | 30.2 | 326.219, 301.888, 313.498 |

The gear rerun read every period about 0.6 ps long against trap at 1 ps, which is three quarters of a fine code at this band (0.79 ps a code), so the fitted code for 3.2 GHz at ff came out about 0.7 code high. Trap at 2 ps was within 0.035 ps of 1 ps.

## Fix

Every DCO run of the model fit takes trap at a 2 ps maximum step, the step of the loop bench's fits and runs, which is the most that the loop bench's trap runs survive at ff_0p735v_m40c (failure note "Loop bench runs above a 2 ps step stop on a collapsed time step"). The transfer run was already at 2 ps. No fit falls back to another method. A collapse, or a transfer run that reports a method other than trap, raises FitError, and the model bench then fails and prints no figure.
