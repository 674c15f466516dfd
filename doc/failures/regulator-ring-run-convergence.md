# Held-vdco ring runs that stopped at their first steps

## Cause

Two of the regulator bench's ring runs failed at the start. At ss_0p665v_125c, band 0, code 0 with vdd at 0.645 V and vdco held at 0.582 V, the stopped ring's .op failed every kind of stepping with the dco decks' 1 GΩ shunt, while 0.570, 0.575 and 0.580 V converged. At tt_0p70v_25c, band 31, code 31 at 0.645 V the time step collapsed at node run 0.44 ns into the run with trap at 14.5 ps, the band's estimated period over 40, and ran at 13.5 ps.

## Fix

The ring runs with vdco held take a 100 MΩ shunt at every node, which converged at once. It raises the ring's current by 0.2% and leaves its slope and gain within 0.1%. They also take a step of at most 6 ps, as the dco decks do, which cost 8% more in the deck that had collapsed, because the error control already takes shorter steps through the edges. A run whose step collapses still fails the bench.
