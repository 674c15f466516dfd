# Ring stopped at band 0 with 20 nm bank capacitors

This note belongs to the first 20 nm attempt, recorded in the failure note "First 20 nm DCO failed at the fast corner". The bank that landed at commit b9a54c7 joins each capacitor to the node through a transmission gate, with a keeper of one fin a unit, instead of the plate pull-ups described below.

## Cause

With 144-fin single-device bank units and the first cut's plate pull-ups of one fin a unit, the ring did not start at band 0. In a hand run at tt the output rang twice and settled at 0.323 V. A bit that is off couples the ring node to its plate through the off-state capacitance, and the plate returns to its rail through the pull-up. One fin a unit put that RC close to the ring period, where the series RC takes the most energy from the node, and the 31 units together loaded the stages below the gain the ring needs.

Two weaker settings were tried in hand runs, which float the plates instead. With one fin for each whole bit the tt deck failed with a time step too small under both trap and gear. With one fin for every four units it ran at 23 GHz at tt and 17 GHz at ss, far from any ring mode.

## Fix

The plate pull-ups and pull-downs are 4 fins a unit, an eighth of the switch. The plate RC is then well below the period and the off bits act as plain capacitance. With the two-device capacitor stacks of the present bank the ring starts at band 0 at every corner. With the single-device units, 8 fins a unit also started the ring but ran band 0 5% slower than 4 fins, because the plate then follows the node less.
