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

Both changes together were then run on the fit decks of ss (band map), tt (band map and band 9) and ff (band map) and on the ff monitor deck, and each converged by dynamic gmin stepping and ran to its stop.

## Fix

Every deck of neetick.dco.deck now ends its transient half a maximum step after the last hold, so that the last step is never a remainder, and the measurement windows still end at the last hold.

Starting the ring's nodes at half the rail in every deck was tried first (commit 9fc9801). In the whole sign-off that followed, the dco bench at ff_0p735v_m40c then stopped on the operating point of its lock-band deck (band 15), which had converged from the stopped ring's own levels in every earlier run, so neither starting point serves every deck. Each deck now starts from the stopped ring's levels and carries half the rail as a restart point. Where the operating point fails, neetick.ngspice.run keeps the failed deck and log beside the run (name_first.sp and .log) and runs the deck once more from the restart point. Any other failure, and a second failure of the operating point, still stops the bench. Run through neetick.ngspice.run, the ss fit deck at band 3 failed from the first point and ran to its stop from the second, and the ff lock-band deck at band 15 ran to its stop from the first.
