# Behavioural loop: time step collapses at the second fall of fb

## Cause

loop_behavioural at typical ran at about one time point a picosecond and then, at 52.495 ns where fb began its second fall, fell into a repeating pattern of steps (17, 35 and 70 fs, then a cut by 8) from which it did not recover. That pattern is ngspice's response to a Newton failure at every attempt of about 140 fs. A scratch copy stopped at 52.56 ns and saved every node: from 52.52 ns on, nothing switched and the only nodes that moved were near-zero tails of ref, fb, UP and DN.

The same pattern came back with the XSPICE divider, PFD and flop replaced by continuous-time models. It then started at a reference edge, at a time that moved with every change to the deck, before or after run rose. One scratch copy was stopped in the crawl at 26.5 ns with every node saved. In that window only the outputs of the BSIM-CMG line drivers moved, by about 0.1 nV around 0.6999990 V. The deck ran at reltol = 1e-4, and the likely cause is that the Newton test on the near-zero currents of the 42 line drivers could not then be met at any useful step. The transistor loop (benches/loop.py) runs the same line drivers at the default reltol of 1e-3 with rshunt = 1e9.

The runs below are scratch copies of the deck at typical, stopped once the step had collapsed, and the final deck.

| Variant | Collapse starts |
|---|---|
| XSPICE models, reltol 1e-4 (before this fix) | 52.495 ns |
| the same with a d_cosim delay of 1 ps instead of 50 ps | about 49.5 ns |
| continuous-time models, reltol 1e-4 | 45.07 ns |
| the same, gear of order 2 | about 30.1 ns |
| the same, the logic's ref sensed from its own ideal source | 13.77 ns |
| the same, reference from a B source with no breakpoints | about 29.2 ns |
| the same, 10 fF on ref | 26.4 ns |
| continuous-time models, reltol 1e-3, rshunt 1e9 (final deck) | none, 400 ns in 370 s of CPU time |

## Fix

The deck runs at reltol = 1e-3 with rshunt = 1e9, as the transistor loop does. The DCO phase, integrated on a capacitor by a current source, is linear and does not depend on reltol. The divider, PFD and flop are the continuous-time models, so they no longer depend on the time point after each crossing and the maximum step was raised from 1 ps to 2 ps. The XSPICE models were not run at reltol = 1e-3, so it is not known whether the option alone would have cleared the collapse with them.
