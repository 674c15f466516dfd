# DCO bench hold too short at the fast corner with doubled wires

## Cause

With staircases at bands 0, 16 and 31 and the band period estimate growing by 3.6% a band, the dco bench at ff_0p735v_m40c with wire_scale 2 failed with fewer than two whole cycles between 7.156 and 8.048 ns (signoff sim, schematic, commit 085a264). That hold was band 13 of the deck for bands 11 to 21. The window was 3.2 estimated periods of 279 ps, but the ring ran at 303 ps there, so only two rising edges fell inside it. The estimate of 3.6% a band was set from the typical corner, while at ff the period grows faster with band (from about 178 ps at band 0 to 430 ps at band 31, about 4.2% a band).

## Fix

The estimate grows by 4.2% a band. The same bench then ran to its end at ff_0p735v_m40c with both wire scales (commit 6d1a7b8).
