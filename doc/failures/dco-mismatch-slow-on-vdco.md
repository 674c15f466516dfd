# Slow-corner mismatch staircase over its limit on vdco

## Cause

With the ring on vdco, fine_step_mismatch_slow_wire2 read 24.12% against its limit of 20% (`signoff run signoff/neetick.toml -j 8` at commit c066662, schematic, dco_mismatch_slow at ss_0p665v_125c with doubled wires, seeds 1 to 8). It read 18.23% with the ring on vdd at 0.665 V (README results at abc4d20). The worst case is seed 2 at band 0, and five of the eight seeds lie above 20% at band 0. The nominal staircase of the same run read 14.83% there, against 12.59% before.

At the slow corner the ring's supply fell from 0.665 to 0.570 V, so every fine half-leg (two one-fin data devices over its switch) runs at about 95 mV less gate drive. A 10 mV threshold draw moves a one-fin device's current the more the closer it runs to threshold, so the random part of each step grew from about 6 to about 9 points. The project draws 10 mV on every instance whatever its fins, so more fins in one device do not help, and the step can only be evened by more devices a leg or more drive.

## Attempts

Three changes to the half-legs were first tried on copies of c066662 with `signoff sim signoff/neetick.toml dco_mismatch_slow --corner ss_0p665v_125c -j 1` (schematic, seeds 1 to 8). None was taken.

| Attempt | Change | Result |
|---|---|---|
| 1 | four two-fin data devices in series in place of two one-fin ones, fixed load 96 fins lighter on each side to hold the node capacitance | no figure: the operating point of the deck at the lock band settled with vdco at 0.382 V, the ring stopped at mid-rail |
| 2 | attempt 1 with each switch split into two in series at twice the fins | no figure: the first nominal deck settled with vdco at 0.299 V |
| 3 | the switch moved to the output side, the data devices at the rail | 281.00% (seed 8 at band 0): the inner nodes charge through the data devices every cycle and the ladder no longer steps evenly |

Two more were then built on the branch and run with `signoff sim signoff/neetick.toml dco_mismatch_slow --corner ss_0p665v_125c --at wire_scale=2 -j 1` and `signoff sim signoff/neetick.toml dco --corner ss_0p665v_125c,ff_0p735v_m40c --at wire_scale=2 -j 2` (schematic). Before either, the current of one half-leg was compared over 100 to 200 seeded draws in a scratch DC deck, not kept in the project, with the output at half of vdco and the data gates at vdco, for stacks of one-fin devices in one, two or three levels. At ss the present stack spreads by 2.3 to 2.5% (one σ) for the pull-down and 2.1 to 2.2% for the pull-up. The draw of the top device, at the output, sets most of it, so splitting that device over parallel one-fin devices helps most, and splitting the device at the switch side alone makes the spread larger.

| Attempt | Commit | Change | Result |
|---|---|---|---|
| 4 | e6876df | every half-leg a three-level stack of parallel one-fin data devices (2, 2 and 1 a level, up to 4, 3 and 1) over a one-fin switch, trimmed by the count of devices, fixed load 1380 fins | no figure at ss. The operating point with every leg off failed gmin and source stepping, and the transient op that followed left vdco at 0.26 to 0.29 V, so no ring cycle began within 5.45 ns. At ff with doubled wires band 0 stepped 23.61%, read back by tools/leg_steps.py from the first deck of a run that was then stopped, with the pull-up steps at 0.78 of the pull-down ones. |
| 5 | 7b27ccf | two-level stacks with two to four parallel one-fin top devices over one, every switch at one fin, fixed load 1395 fins | 14.50% (seed 5 at band 0), taken |

The deck at c066662 already sets starting values for vdco, the regulator's output, its vref pin and the three ring nodes, so attempts 1, 2 and 4 failed with them in place. On the failed deck of attempt 4 (nominal_2, every leg off at its first point) neither an added `.ic` on vdco, the regulator's output and vref, nor `itl1=1000 gminsteps=50 srcsteps=50`, nor `itl1=500` brought the operating point. Gmin and source stepping still failed, and the transient op either left vdco at 0.26 V again or stopped on its time step. No starting value gives these stacks a figure, and every stack that failed has three or more inner nodes a half-leg, which with the leg off have no DC path but the 1 GΩ shunt. Every deck of attempt 5, which keeps two inner nodes, found its operating point by dynamic gmin stepping.

## Fix

Attempt 5 is taken. Every half-leg keeps two levels over a one-fin switch at the rail, and its top level is two to four parallel one-fin devices. Separate instances take separate draws, so the top level's spread averages, and the ladder is trimmed by the count of top devices in place of switch fins:

| Half-legs | Top devices | Bottom devices | Switch fins |
|---|---:|---:|---:|
| N0 to N5, P0 to P5 | 2 | 1 | 1 |
| N6 to N10, P6 to P10 | 3 | 1 | 1 |
| N11 to N15, P11 to P15 | 4 | 1 | 1 |

The fixed load went from 1440 to 1395 fins a side for the added load of the wider legs. With `signoff sim signoff/neetick.toml dco_mismatch_slow --corner ss_0p665v_125c --at wire_scale=2 -j 1` at commit 7b27ccf (schematic) the row reads 14.50%, met with 5.50 points to spare. The lock band stays at band 1 (code 10.68), and the seeds read 9.02 to 14.50% at band 0 and 8.48 to 13.98% at band 1. The bench took 17.67 CPU minutes, of which the nominal decks took 1.85. The nominal staircase at ss with doubled wires reads 8.40% at band 0, against 14.83% before, because the two ladders now step alike there.

The legs are stronger in the ring than their DC current says, so the mean step grew by 44% at ss and 27% at ff with doubled wires at band 0 (0.6238 and 0.4786 ps, against 0.4327 and 0.3755 ps), and the fine range with it. The lock band moved by one band at tt, at tt with doubled wires and at ff, and stayed at ss at both wire scales and at ff with doubled wires. At the same commit every dco row and its wire2 twin was met at all three corners (fine_step at most 9.91% and fine_step_wire2 at most 9.17%), fine_step_mismatch read 10.99% at tt and bank_weights 2.900% at ss. The figures of every run are in the DCO design record, section 7. The loop and model benches, which fit the DCO from its own runs, have not been run on these legs.
