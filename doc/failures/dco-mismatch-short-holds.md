# Mismatch staircase read off by a point with short holds

## Cause

The first cut of the shorter mismatch holds settled for half a cycle and measured rising and falling edges of ph0 over 1.6 cycles, with the measuring part running up to the next hold. At tt_0p70v_25c it read 12.04% against 11.04% for the old deck with the same cubic crossings (`signoff sim` dco_mismatch, schematic, uncommitted tree on a877c8f). Seed 2 moved by a full point, set by code 6, whose period read 8.6 fs short. Its last falling edge came 13 ps after the next code's line had begun to move (20 ps ahead of the hold), and in the old decks every cycle that ended within about 0.15 cycles of the next hold read 9 to 14 fs short of the cycles before it, so one such cycle in a one- or two-cycle average moves a step by 1 to 2% at tt. The old decks have the same fault, diluted by their longer holds, and it moved two of their seeds by 0.25 points.

The old measurement also carries the error of linear interpolation between time points 6 ps apart. It scatters one period by 8.5 fs at tt, where cubic interpolation through four points scatters it by 0.8 fs. Read with cubic crossings, the old decks of seeds 1 to 8 gave 11.04% in place of 11.35% at tt. At ss_0p665v_125c with doubled wires the worst seed read 19.65% in place of 25.65%.

## Fix

Each hold ends a guard before the next code begins, and the crossings are cubic. With a guard of 0.3 cycles the short holds read 11.19% at tt (commit 80b2a55), against 11.02% for the old decks read the same way, and 18.96% at ss with doubled wires, against 19.02%. The decks of commit bb265a1 keep a guard of 0.25 cycles and read 11.17% and 19.39% (DCO design record, section 7.2).
