# Fit and monitor decks stopped on the stacked fine legs

## Cause

With the fine legs redrawn as two-level stacks of parallel one-fin devices (commit 7b27ccf), the model bench stopped at two corners (`signoff sim signoff/neetick.toml model --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c -j 3`, schematic).

- At ss_0p665v_125c the fit deck at band 3, code 0 found no operating point. Dynamic and true gmin stepping and source stepping all failed, and the transient op that followed stopped on its time step at xreg_vref. The deck started the stopped ring's nodes at its own levels (ph0 and ph2 at vref, ph1 at 0).
- At ff_0p735v_m40c the monitor's gain run stopped with "Timestep too small" at 22.09 ns, its own stop time, with a step of 2.5e-24 s. Every point up to the stop had been written. The run had stepped at its 2 ps maximum onto a stop time that is a whole number of maximum steps, and was left a remainder that ngspice refuses.

Scratch copies of both decks (ngspice alone, outside the project) showed the same failures, and showed that each goes with the deck and not with the circuit.

| Deck | Change | Result |
|---|---|---|
| ss fit, band 3 | none | operating point failed, as in the bench |
| ss fit, band 3 | ring nodes started at half the rail | converged by dynamic gmin stepping, ran to its stop |
| ss fit, band 3 | shunt of 100 MΩ in place of 1 GΩ | converged by source stepping only, ran to its stop |
| ff monitor gain | none | collapsed at its stop, as in the bench |
| ff monitor gain | stop moved 1 ps later | ran to its stop |

The change of the first and fourth rows was then run on the fit decks of ss (band map), tt (band map and band 9) and ff (band map) and on the ff monitor deck, and each converged by dynamic gmin stepping and ran to its stop.

## Fix

Every deck of neetick.dco.deck now starts the ring's three nodes at half the rail, and its transient ends half a maximum step after the last hold, so that the last step is never a remainder. The measurement windows still end at the last hold. The whole sign-off that follows this note runs every dco, fit and monitor deck so.
