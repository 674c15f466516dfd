# Fit and monitor decks stopped on the stacked fine legs

## Cause

With the fine legs redrawn as two-level stacks of parallel one-fin devices (commit 7b27ccf), the model bench stopped at two corners (`signoff sim signoff/neetick.toml model --corner tt_0p70v_25c,ss_0p665v_125c,ff_0p735v_m40c -j 3`, schematic).

- At ss_0p665v_125c the fit deck at band 3, code 0 found no operating point. Dynamic and true gmin stepping and source stepping all failed, and the transient op that followed stopped on its time step at xreg_vref. The deck started the stopped ring's nodes at its own levels (ph0 and ph2 at vref, ph1 at 0).
- At ff_0p735v_m40c the monitor's gain run stopped with "Timestep too small" at 22.09 ns, its own stop time, with a step of 2.5e-24 s. Every point up to the stop had been written, and ngspice refused the last remainder of a step before the stop.

Scratch copies of both decks (ngspice alone, outside the project) showed the same failures.

| Deck | Change | Result |
|---|---|---|
| ss fit, band 3 | none | operating point failed, as in the bench |
| ss fit, band 3 | ring nodes started at half the rail | converged by dynamic gmin stepping, ran to its stop |
| ss fit, band 3 | shunt of 100 MΩ in place of 1 GΩ | converged by source stepping only, ran to its stop |
| ff monitor gain | none | collapsed at its stop, as in the bench |
| ff monitor gain | stop moved 1 ps later | ran to its stop |

## Fix

Each deck of neetick.dco.deck starts from the stopped ring's levels and carries half the rail as a restart point. Starting every deck at half the rail was tried first (commit 9fc9801), and in the whole sign-off that followed the dco bench at ff_0p735v_m40c stopped on the operating point of its lock-band deck (band 15), which had converged from the stopped ring's levels in every earlier run, so neither starting point serves every deck. Where the operating point fails, neetick.ngspice.run keeps the failed deck and log beside the run (name_first.sp and .log) and runs the deck once more from the restart point. Any other failure, and a second failure of the operating point, still stops the bench. Run through neetick.ngspice.run, the ss fit deck at band 3 failed from the first point and ran to its stop from the second, and the ff lock-band deck at band 15 ran to its stop from the first.

Ending the transient half a maximum step after the last hold (also commit 9fc9801) did not cure the refused last step. The monitor's gain run at tt_0p70v_25c then stopped the same way at its new stop of 16.836 ns, again with a step of 2.5e-24 s, and in scratch copies of that deck stop times of 16.836 and 16.886 ns failed while 16.8367 ns ran through, so the refusal follows the rounding of the stop time and can't be designed out of a deck. The decks end at their last hold again, and neetick.ngspice.run lets exactly this one refusal through: a single "Timestep too small" at the .tran stop time, with a step under 1e-20 s, the stop reached by the written points, and no other error than those an aborted batch run prints after it. A collapse anywhere else still fails the run.
