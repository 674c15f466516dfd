# Monitor gain missed at ss with doubled wires through the plant's staircase

## Cause

monitor_gain_err_pct read 14.51% at ss_0p665v_125c with doubled wires (make wire2 targets at 7cb322c, logic in Icarus driving the model fitted to schematic runs), against the specification's 10%. It read 5.54, 8.43 and 1.43% at tt, ss and ff with wire_scale 1 in the two-core `.ci/run` at the same commit, and 8.69 and 1.29% at tt and ff with doubled wires. At ss with doubled wires MON_GAIN read 111 to 113 counts at every ratio, against 129.9 counts from the ring on transistors at band 11 (ratio 6), 120.4 at band 6 (ratio 7) and 111.6 at band 2 (ratio 8).

The monitor reads the plant correctly. At ratio 8 the lock band is the band at which the fits run every code, and the reading lies within a count of the ring's. At ratios 6 and 7 the plant's fine staircase is the fit band's, scaled by each band's code-16 period, while the ring's own step at those bands is larger, by 5.5% at band 21 at tt and 9.2% at band 12 at ss with wire_scale 1 (model bench at 073b48c), and more with doubled wires. The figure therefore measures the model's period map away from the fit band as much as the monitor.

## Fix

None yet, and no attempt has been run. The item stands on signoff/pending as monitor-gain-plant-staircase. The next step is to fit the fine staircase at the lock band of every ratio.
