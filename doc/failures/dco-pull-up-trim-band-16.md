# Second pull-up fins at P12 and P13 overshoot band 16

## Cause

In the taken ladders only P14 of the pull-up side has a second switch fin. P15 is never turned on, because code 31 turns on 31 half-legs. At band 0 with doubled wires the one-fin pull-up steps still fall along the ladder, from −0.5% of the mean step at P0 to −12.6% at P13 (ss_0p665v_125c). To give the pull-up side a trim where its steps fall, P12 and P13 were given two switch fins each, as P14 has, and nothing else was changed. The dco bench ran at ss on a copy of commit f3e857b with that change (`signoff sim signoff/neetick.toml dco --corner ss_0p665v_125c -j 1`, schematic, both wire scales). The step deviations are listed below against the taken ladders of the same commit.

| Staircase | Taken ladders | P12 and P13 at 2 fins |
|---|---:|---:|
| band 0, wire_scale 1 | 10.39% | 11.07% |
| band 16, wire_scale 1 | 13.62% | 14.42% |
| band 31, wire_scale 1 | 13.18% | 14.00% |
| band 3 (lock band), wire_scale 1 | 10.71% | 11.55% |
| band 0, wire_scale 2 | 12.59% | 11.94% |
| band 16, wire_scale 2 | 12.15% | 12.82% |
| band 31, wire_scale 2 | 12.09% | 12.91% |
| band 2 (lock band), wire_scale 2 | 11.30% | 10.74% |

At band 0 with doubled wires P12 and P13 moved from −11.7% and −12.6% to +7.4% and +6.2%, and P11 at −11.9% took over the worst pull-up step. At band 16 with normal wires, where the pull-up steps are 8.6% larger than the pull-down ones, P12 moved from −1.6% to +14.4% and set the staircase. The worst of the eight staircases rose from 13.62% to 14.42%. The ratio of pull-up to pull-down step moves with band and wire load, so any further pull-up fin trades band 16 against band 0, and one fin (16 to 23% of a step) is too coarse to split the difference.

## Fix

Not taken. The third trim (P14 at two fins, P15 drawn like it) stays, and its staircases are in the DCO design record, section 3.3.
