# 20 nm fine legs and bank not landed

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

None landed yet. The dco rows were met at every corner with the first cut's devices, and a row once met must stay met, so the fine legs and the bank keep their first-cut lengths (58 to 66 nm and 40 nm) until the 20 nm design holds every dco row at every corner within the CPU budget. The device-length test lists cap_bank.sp and dco_stage.sp as misses, and the item stands on the pending list.
