# Ring started from a regulator stuck at 0.38 V

## Cause

In the dco bench at ss_0p665v_125c with doubled wires, the deck for the staircase of lock band 1 found no operating point with run low. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point that ngspice then ran left vdco at 0.384 V, drifting by under 2 mV over the whole 32 ns deck. The ring ran at 0.37 V of swing, and the settle check passed because vdco did not move. The bench then stopped on a hold with no whole cycle, since the ring was far slower than its period estimate (`signoff sim signoff/neetick.toml dco --corner ss_0p665v_125c --at wire_scale=2 -j 1`, uncommitted tree on bbacf02). The other decks of that run converged by dynamic gmin stepping.

## Fix

Every deck on the regulator sets a starting value of the ring supply on vdco, the regulator's output and the vref pin, besides the three ring nodes. A copy of the failing deck with these nodesets converged by dynamic gmin stepping to vdco of 0.5755 V with run low. A deck whose loaded vdco lies more than 10 mV from vref now fails, so that a settled but unregulated supply can no longer pass the settle check.
