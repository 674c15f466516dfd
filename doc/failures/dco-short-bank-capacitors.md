# Range lost when the bank went to 20 nm

This note belongs to the first 20 nm attempt, recorded in the failure note "First 20 nm DCO failed at the fast corner". The bank that landed at commit b9a54c7 joins each capacitor to the node through a transmission gate instead of the stack described below.

## Cause

The first cut drew every bank and fixed-load capacitor 40 nm long. Redrawn as single 20 nm devices with 1.6 times the fins, which matched the full-swing charge at tt, the ring ran 17% slower at band 0 of ss_0p665v_125c (2.95 GHz at code 31 in a hand run, against 3.58 GHz before). A bank capacitor that is off sits with its plate at the far rail, and what remains is overlap and fringe capacitance, which is set by the fins and not by the gate length. Per 100 fins of an NMOS and PMOS pair at tt, the 40 nm devices read 14.0 fF on and 4.5 fF off, while the 20 nm devices read 9.4 fF on and the same 4.5 fF off, so the extra fins loaded band 0 with off-state capacitance. The 20 nm capacitors also follow the corner less (ff over ss 1.36 against 1.51), so more of the resistance spread is left for the bank to cover.

## Fix

Each bank capacitor is a stack of two 20 nm devices with a common gate on the ring node and both ends on the plate. When the bit is on, the channel joins the two halves and the gate area doubles (18.5 fF per 100 fins at tt). When it is off, the middle node floats and only the ends couple to the plate, so the off state stays at 4.5 fF. The on/off ratio rose from 2.1 to 4.1, above the 3.1 of the first cut's 40 nm devices. The fixed load does not switch and stays a single device.
