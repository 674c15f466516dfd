# Time step collapse at a band change

This note belongs to the 20 nm design, whose first attempt is recorded in the failure note "First 20 nm DCO failed at the fast corner" and which landed at commit b9a54c7.

## Cause

With the 20 nm legs and the stacked bank, the dco bench deck for bands 0 to 10 at tt_0p70v_25c failed under trap with a time step too small at 29.45 ns, 27 ps after the change from band 0 to band 1. ngspice names node run, as it did for the first cut's collapses (doc/failures/dco-timestep-collapse.md). The bench then runs the deck again with gear, which took more than 6 CPU minutes for that one deck.

At first the change also turned all 31 fine lines over, from code 31 of band 0 to code 0 of band 1, and that was taken for the cause. The bench now starts each band at the code that the previous band ended on (band 0 from 0 to 31, band 1 from 31 to 0, and so on), so a band change moves only the band lines. The deck still collapsed at the same instant, so the collapse comes with the band bit and the bank, not with the fine lines.

## Fix

Not found yet. The gear rerun stays in place and the bench names the rerun deck on stderr. In the dco bench at tt_0p70v_25c the decks for bands 0 to 10 and 22 to 31 were rerun and the run took 20.37 CPU minutes, against 14.69 with wire_scale 2, where no deck collapsed. At ff_0p735v_m40c the deck for bands 11 to 21 collapsed under gear as well, at 21.7 ns, so the bench failed there and gave no figures.

With the transmission-gate bank of commit b9a54c7 every deck at tt_0p70v_25c and ss_0p665v_125c ran under trap, and only the deck for bands 11 to 21 at ff_0p735v_m40c (wire_scale 1) fell back to gear, which finished (dco bench, signoff sim, schematic). The cause of the collapse was not traced.
