# First 20 nm DCO failed at the fast corner

## Cause

The first attempt at a DCO with every device 20 nm long used two one-fin data devices over a switch of 1 to 3 fins for every half-leg (stacks of three and four lost the fine range at band 0, see dco-stacked-legs-slow.md) and bank capacitors made of two 20 nm devices in series with a floating middle node (dco-short-bank-capacitors.md, dco-bank-plate-loss.md). The weakest two-device leg steps about 1.1 times T0/512, so the steps were trimmed to a common 1.12 × T0/512 and the fine range grew to 6.7% of the period.

The dco bench (signoff sim, schematic) met every row where it ran, as listed below.

| Run | f_min_ghz | f_max_ghz | overlap_codes | step_dev_pct | cpu_minutes |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1.905 | 4.645 | 12.05 | 10.03 | 20.37 |
| tt_0p70v_25c, wire_scale 2 | 1.890 | 4.502 | 10.27 | 14.95 | 14.69 |
| ss_0p665v_125c | 1.474 | 3.534 | 11.81 | 10.52 | 20.27 |

At ff_0p735v_m40c the deck for bands 11 to 21 collapsed its time step under trap and again under gear (dco-band-change-collapse.md), so the bench gave no figures there. The runs took 15 to 20 CPU minutes against the 7 that the budget allows a run, because the stacks and the bank add about 40% more devices and two decks fell back to gear. The mismatch bench was not run.

## Fix

Commit b9a54c7 landed the 20 nm DCO. Every fine half-leg is two one-fin data devices over a switch of 1 to 3 fins (the pull-up switches are all one fin), trimmed toward 1.12 × T0/512 at band 16. Every bank capacitor is an NMOS and PMOS pair whose plate is joined to the ring node by a transmission gate and held at vss by a keeper while the bit is off, which replaces the two-device capacitor with a floating middle node. The fixed load is a 1650-fin NMOS and PMOS pair. Every device is 20 nm, and the device-length test has no listed misses.

The dco bench (signoff sim, schematic, commit b9a54c7) met every row at every corner, as listed below.

| Run | f_min_ghz | f_max_ghz | overlap_codes | step_dev_pct | cpu_minutes |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1.8611 | 4.8112 | 11.32 | 10.56 | 5.62 |
| tt_0p70v_25c, wire_scale 2 | 1.8414 | 4.6782 | 8.41 | 18.10 | 5.34 |
| ss_0p665v_125c | 1.4545 | 3.7263 | 10.59 | 11.45 | 6.21 |
| ss_0p665v_125c, wire_scale 2 | 1.4340 | 3.5895 | 6.23 | 18.89 | 6.03 |
| ff_0p735v_m40c | 2.2536 | 5.8920 | 11.83 | 11.67 | 6.86 |
| ff_0p735v_m40c, wire_scale 2 | 2.2374 | 5.7805 | 10.03 | 13.77 | 5.69 |

Only the deck for bands 11 to 21 at ff_0p735v_m40c fell back to gear, and it finished. The runs took 5.3 to 6.9 CPU minutes, against 15 to 20 for the attempt above. The dco_mismatch bench at tt_0p70v_25c (signoff sim, schematic, commit b9a54c7) read 11.35% against the limit of 20% (seed 2 of 8) in 7.92 CPU minutes. With doubled wire load step_dev_pct comes within 1.1 points of its limit at ss, which the DCO design record lists as an open item (section 9).
