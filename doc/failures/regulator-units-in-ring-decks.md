# Regulator's unit devices in every ring deck

## Cause

Once every transistor bench of the ring ran it on the regulator, the dco bench at tt_0p70v_25c took 14.32 CPU minutes at wire_scale 1 and 13.72 at wire_scale 2 (`signoff sim signoff/neetick.toml dco --corner tt_0p70v_25c -j 4` at commit d86b592, schematic, with two regulator benches beside it on the machine), against 4.4 a run before the regulator. The decks simulate 254 ns in 53376 time points, 20% and 31% more than before, and each point cost about 2.5 times as much.

Most of the point cost is the error amplifier. Its input pair and loads are 128 unit instances, so that each can take its own threshold draw, and the ring with its banks is about 400 devices. The first 12 ns of the deck for bands 0 to 10 (scratch copies of that deck, four runs side by side on an idle machine) took 26.9 CPU seconds on the earlier gates with vdco held, 30.7 on the ring as built with vdco held, 39.0 on the earlier gates with the regulator and 41.8 on the ring as built with the regulator.

## Fix

Where no mismatch is drawn, the units of each family are identical devices in parallel. The benches now include the netlist with each family as one instance whose m is its count (neetick.supply.unit_netlist), which gave the same operating point to 1e-10 V in a scratch .op at tt. The regulator's offset runs build their seeded cells from the netlist itself, so every unit keeps its own draw there. The same 12 ns took 29.3 CPU seconds with the merged regulator, against 35.8 with the units and 25.8 with vdco held, in a second set of side-by-side runs.
