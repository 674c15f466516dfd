# Stale frequencies after a band change

## Cause

With half a cycle of settling before each measurement, the dco bench at the typical corner printed a step deviation of 153% at band 16 and 25% at band 8. Both staircases start right after a change that turns most band bits over (15 to 16 and 7 to 8). The bank's weak plate pull-ups need a few cycles to bring a plate back to its rail, so the first code of the staircase was read too early.

## Fix

A hold that changes the band settles for three cycles, and holds that change only the fine code settle for half a cycle. The same run then gave 4.9% at band 8 and 5.0% at band 16.
