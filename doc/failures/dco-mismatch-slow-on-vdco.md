# Slow-corner mismatch staircase over its limit on vdco

## Cause

With the ring on vdco, fine_step_mismatch_slow_wire2 read 24.12% against its limit of 20% (`signoff run signoff/neetick.toml -j 8` at commit c066662, schematic, dco_mismatch_slow at ss_0p665v_125c with doubled wires, seeds 1 to 8). It read 18.23% with the ring on vdd at 0.665 V (README results at abc4d20). The worst case is seed 2 at band 0, and five of the eight seeds lie above 20% at band 0. The nominal staircase of the same run read 14.83% there, against 12.59% before.

At the slow corner the ring's supply fell from 0.665 to 0.570 V, so every fine half-leg (two one-fin data devices over its switch) runs at about 95 mV less gate drive. A 10 mV threshold draw moves a one-fin device's current the more the closer it runs to threshold, so the random part of each step grew from about 6 to about 9 points. The project draws 10 mV on every instance whatever its fins, so more fins in one device do not help, and the step can only be evened by more devices a leg or more drive.

## Attempts

Three changes to the half-legs were tried on copies of c066662 with `signoff sim signoff/neetick.toml dco_mismatch_slow --corner ss_0p665v_125c -j 1` (schematic, seeds 1 to 8). None was taken.

| Attempt | Change | Result |
|---|---|---|
| 1 | four two-fin data devices in series in place of two one-fin ones, fixed load 96 fins lighter on each side to hold the node capacitance | no figure: the operating point of the deck at the lock band settled with vdco at 0.382 V, the ring stopped at mid-rail |
| 2 | attempt 1 with each switch split into two in series at twice the fins | no figure: the first nominal deck settled with vdco at 0.299 V |
| 3 | the switch moved to the output side, the data devices at the rail | 281.00% (seed 8 at band 0): the inner nodes charge through the data devices every cycle and the ladder no longer steps evenly |

Attempts 1 and 2 would average the data devices' draws over four devices a leg, which takes the random part down by about a fifth, so even with a converged operating point they point to about 21 to 22% at band 0. A step within 20% needs the ladder redrawn at the regulated operating point, with switches of two or more fins and one fin as the trim, and the nominal staircase at ss with doubled wires brought back toward 12%.

## Fix

None yet. The row stays missed and is listed in signoff/pending under fine-step-trim, which holds the ladder's trim at the regulated operating point.
