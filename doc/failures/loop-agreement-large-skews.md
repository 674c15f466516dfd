# Model agreement misses once the ring runs on vdco

## Cause

With the ring on the regulator, the loop bench read model_error_pct 30.71 at tt_0p70v_25c and 21.59 at ff_0p735v_m40c, against 15.68 and 10.31 on the bare ring (`signoff sim signoff/neetick.toml loop --corner C -j 1` on clean copies of commits 7f50d75 and 676144d, before the DCO was re-centred). In both the −150 ps step set the figure through the loop gain. The transistors decayed at 0.9192 against the model's 0.8834 at tt, and at 0.9004 against 0.9179 at ff.

The first cycle after that step reads about −118 ps, while the comparison's D(e) was measured at ±3 and ±40 ps alone and carried past 40 ps by its end segment. On vdco the DN side no longer stays straight beyond 40 ps. A one-phase transfer at the loop's arrival phase with ten skews from −150 to +150 ps (scratch runs of neetick.fit.transfer_at on commit f24f11f's tree with the skew limit raised) gave the gains below.

| Skew (ps) | −150 | −120 | −80 | −40 | −3 | 3 | 40 | 80 | 120 | 150 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c, band 3, code 10 | 0.104 | 0.106 | 0.110 | 0.127 | 0.130 | 0.127 | 0.120 | 0.132 | 0.124 | 0.120 |
| ff_0p735v_m40c, band 8, code 17 | 0.098 | 0.104 | 0.113 | 0.098 | 0.121 | 0.107 | 0.128 | 0.124 | 0.130 | 0.122 |

The end segment from −3 to −40 ps put D(−120 ps) at 15.3 ps at tt, where the ring gives 12.7 ps, and at 11.6 ps at ff, where it gives 12.5 ps, which is the sign of the miss at each corner.

## Fix

The comparison's transfer now takes skews of −120, −40, −3, +3, +40 and +150 ps, which span the errors that the two steps reach (about −118 ps and up to +154 ps in the first cycle), and the one-phase transfer accepts skews up to 160 ps. The events of 40 ps and more share one pulsed run, each planned on the drift that the first run's events measured (neetick.transfer.planned_runs), so the transfer still takes two pulsed runs. Recomputed from the kept comparison inputs of the same runs with the transfer points of the table, the figure fell to 10.48% at tt and 7.01% at ff, and eight skews (with ±80 ps) gave 10.36% and 7.03%.
