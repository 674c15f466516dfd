# Time step collapse with the ring on the regulator

## Cause

Once the dco decks ran the ring on the regulator, the decks whose step stood at the 6 ps cap stopped with "Timestep too small" at ss_0p665v_125c. On the ring as first put on vdco the deck for bands 11 to 21 with doubled wires stopped at 62.9 ns on node vsupply#branch (`signoff sim signoff/neetick.toml dco --corner ss_0p665v_125c -j 1` at commit bbacf02). With the leg run device and the lighter fixed load, the same command stopped in the deck for bands 22 to 31 at 80.5 ns and in the deck for bands 11 to 21 with doubled wires at 71.3 ns, both on node vring#branch (uncommitted tree on bbacf02). Each failure lies on the breakpoint where a code line begins to move, as in the earlier collapses of these decks (failure note "Time step collapse in the long DCO decks").

## Fix

The maximum step is 5 ps. A copy of the failing deck for bands 22 to 31 ran through to 82 ns at 5 ps and stopped again at 80.5 ns at 6 ps. The decks of bands 0 to 10 keep their sixtieth of the estimated band-0 period, which is below 5 ps at every corner.
