# Monitor gain missed at ss with doubled wires through the plant's staircase

## Cause

monitor_gain_err_pct read 14.51% at ss_0p665v_125c with doubled wires (make wire2 targets at 7cb322c, logic in Icarus driving the model fitted to schematic runs), against the specification's 10%. It read 5.54, 8.43 and 1.43% at tt, ss and ff with wire_scale 1 in the two-core `.ci/run` at the same commit, and 8.69 and 1.29% at tt and ff with doubled wires. At ss with doubled wires MON_GAIN read 111 to 113 counts at every ratio, against 129.9 counts from the ring on transistors at band 11 (ratio 6), 120.4 at band 6 (ratio 7) and 111.6 at band 2 (ratio 8).

The monitor reads the plant correctly. At ratio 8 the lock band is the band at which the fits run every code, and the reading lies within a count of the ring's. At ratios 6 and 7 the plant's fine staircase is the fit band's, scaled by each band's code-16 period, while the ring's own step at those bands is larger, by 5.5% at band 21 at tt and 9.2% at band 12 at ss with wire_scale 1 (model bench at 073b48c), and more with doubled wires. The figure therefore measures the model's period map away from the fit band as much as the monitor.

## Fix

The model fit now runs the ring on transistors at codes 0 and 31 of every band within one of each ratio's lock band, with the loop's ph0 load and the fit's trap at 2 ps (fit_lock_bandB, neetick.fit.lock_band_fit), and those points replace the map's at each band. The neighbours are run too, because the logic's band search ended one band above model.lock_point at ratios 6 and 7 at tt (bands 22 and 16 for lock points 21 and 15). A first attempt (commit f40b856) ran the lock bands alone at codes 0, 16 and 31. It read 1.00 % at ss, where every run locked at model.lock_point, and 5.90 % at tt in the runs that locked at band 16, whose staircase was still the fit band's.

The gain reference is unchanged, the ring at codes 8 and 24 of every band that the runs locked at. The plant and the reference now come from the same ring at different codes, so the row judges the monitor's counts and code drive, with the plant's straight staircase between codes 0 and 31, against the ring's step at codes 8 and 24.

With the fix and the 105 monitor runs a corner (nine noiseless, and 16 seeds a ratio with the ring's walk and the fb-edge noise at its bound and at zero), `signoff sim signoff/neetick.toml model` at commit 5bf1e96 read the figures below. The model bench costs 3.9 to 4.7 CPU minutes a corner more than at 7cb322c, about half for the seeded monitor runs and half for the lock band runs.

| Corner | wire_scale | monitor_gain_err_pct | monitor_freq_err_pct | lock_time_us | cpu_minutes |
|---|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1 | 0.98 | 0.0243 | 2.348 | 10.13 |
| ss_0p665v_125c | 1 | 1.22 | 0.0243 | 2.348 | 12.15 |
| ff_0p735v_m40c | 1 | 1.40 | 0.0215 | 2.348 | 9.49 |
| ss_0p665v_125c | 2 | 1.38 | 0.0239 | 2.428 | 11.58 |

At ss with doubled wires MON_GAIN now reads 130 at band 11 against 129.70 to 129.95 from the ring, 120 to 122 at band 6 against 120.30 to 120.51 and 112 to 113 at band 2 against 111.46 to 111.64 in the noiseless runs.
