# Lock time over noise stalled in ACQUIRE on correlated decisions

## Cause

With the DCO's own noise accumulating at 0.75 ps rms a cycle, the lock from reset of the logic at commit 473218b came within 1200 cycles at all 144 seeded runs (16 seeds, every ratio and corner of the typed-in model), but the worst took 1195 cycles (tt_0p70v_25c, divide by 7, seed 15). At 1.5 ps a cycle 12 of 144 runs missed, the worst at 1387 cycles (ss_0p665v_125c, divide by 6, seed 13). The phases of the worst seeds showed RESET and BAND_SEARCH fixed at 454 cycles, FINE_PRESET at 42 or 261 cycles, ACQUIRE at 128 to 448 cycles and TRACK at 32 to 256.

ACQUIRE stepped the gear down only after a balanced window. The proportional path decays about 0.86 a cycle, so the decisions are correlated over several cycles, and at lock only about half of the 32-cycle windows are balanced (56 % at 0.75 ps a cycle, 44 % at 1.5 ps). Four gear steps therefore took eight windows on average and many more at the worst seed. FINE_PRESET also waited 40 cycles for the band step fit, which only a later band step uses.

## Attempts

Each rule was run with `PYTHONPATH=. python3 studies/logic_lock_time.py` (the study of commit 11a761f) on the logic of commit 96610da with the ACQUIRE rule of rtl/sequencer.sv changed as listed. The preset no longer waited for the fit in any of them.

| ACQUIRE rule | Worst at 0.75 ps, cycles | Worst at 1.5 ps, cycles |
|---|---|---|
| balanced window steps down (commit 473218b, preset waiting for the fit) | 1195 | 1387, 12 runs over 1200 |
| window not one-sided steps down, one-sided window raises the gear | 1163 | 1291, 4 runs over 1200 |
| window not one-sided steps down, but the step into TRACK needs a balanced window | 1131 | not run |
| window not one-sided steps down at the first gear, every window steps down below it | 1067 | 1131 |
| window not one-sided steps down, one-sided window holds the gear | 1099 | 1131 |

Raising the gear on a one-sided window made ACQUIRE worse, because at 2^-6 the slow ringing of the loop fills whole windows with one sign while the frequency is already caught. Stepping down below the first gear on every window was 32 cycles better at 0.75 ps and no better at 1.5 ps. It was not taken, because it hands a loop that is still one-sided over to TRACK.

## Fix

In ACQUIRE a window that is not one-sided steps Ki down by one gear and a one-sided window holds it (Logic, section 4). The preset is set on the first cycle of FINE_PRESET, and the band step divider finishes in the background. At commit 11a761f the worst lock was 1099 cycles (2.75 µs) at 0.75 ps a cycle and 1131 cycles (2.83 µs) at 1.5 ps, with no run over 1200 cycles at either level. The recount of FINE_PRESET was kept, since the fitted band step can be off the local step by more than half (Logic, section 5), and it remains in every worst case above 1000 cycles (Logic, section 11.4).
