# Time step collapse in the long DCO decks

## Cause

With the maximum step set to a fortieth of the band period, the deck for bands 22 to 31 of the dco bench ran with 10.5 ps and stopped at 1.4 ns with "Timestep too small" on node run (typical corner). Capping the step at 6 ps cured that deck, but the deck for bands 0 to 10 at ff_0p735v_m40c then stopped the same way at 6.6 ns with a 4.75 ps step. A 10 fF capacitor on run, or a 100 Ω run source, only moved the failure to another time, so the collapse is a convergence failure of plain trapezoidal integration rather than a property of the run input.

## Fix

The dco bench decks damp the trapezoidal rule slightly with `xmu=0.4` and cap the maximum step at 6 ps. The failing ff deck then ran to its end. Damping biases the frequency upward (on a 30 ns piece of the ss deck for bands 22 to 31, `xmu=0.3` raised it by 1.0% at 6 ps and 0.5% at 3 ps), while plain trap at 6 ps agreed with plain trap at 2 ps within 0.04%, and the fine steps kept their pattern in every case. Gear integration also ran, at 1.6 times the CPU time of trap.
