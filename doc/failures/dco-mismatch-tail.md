# Mismatch tail at band 0 over the limit with doubled wires

## Cause

The row fine_step_mismatch_slow_wire2 judges eight seeds, and it meets its limit of 20% with 18.23% on the taken ladders. `make mismatch-study` at commit 9e5eb96 ran the same staircases over seeds 1 to 32 at ss_0p665v_125c with doubled wires (schematic) and gave a mean of 16.00%, a σ of 1.76% and a mean + 3σ of 21.27% at band 0, with seed 22 at 20.29%, and 14.43%, 1.68% and 19.47% at the lock band (DCO design record, section 7.2.4). The seeds add about 3 points to the staircase without mismatch, which reads 12.59% there. That staircase is set by the switch fins, and one switch fin moves a step by 16 to 23% in the ring, which is the finest trim that a one-fin leg allows.

## Attempts

The attempts at the fine step, each in its own failure note or record, are listed below.

| Attempt | Result | Where |
|---|---|---|
| four-times-wider stage, both ladders trimmed | dco rows met, model_agreement missed at ss and ff, dco bench 10.3 to 11.0 CPU minutes a run | failure note "A four-times-wider stage moves the loop gain away from the model" |
| twice-as-wide stage with trimmed 2-fin legs | dco rows met, model_agreement missed at ff (25.07%), gear reruns at ff over the CPU left | failure note "A twice-as-wide stage with trimmed 2-fin legs" |
| third trim, switch fins only | taken, every dco, loop and model row met, tail as above | failure note "Pull-down trim from band 16 overshoots at band 0" |
| P12 and P13 at two switch fins | band 0 with doubled wires 12.59 to 11.94%, band 16 at ss 13.62 to 14.42%, not taken | failure note "Second pull-up fins at P12 and P13 overshoot band 16" |
| every switch at one fin, and every switch at two fins | tail met, band 16 at ss missed the trimmed ladders' figure | below |

The last two were copies of commit f3e857b, run with `make mismatch-study` and with the dco bench at ss and tt (schematic). Neither was run on the loop or model bench.

| Copy | Band 0, wire_scale 2, no mismatch | Band 16 at ss, no mismatch | Mean + 3σ over the worse band of each seed | Worst seed |
|---|---:|---:|---:|---|
| taken ladders | 12.59% | 13.62% | 21.27% | 20.29% (seed 22) |
| every switch at one fin | 7.20% | 16.04% | 15.31% (14.99% at band 0) | 13.60% (seed 1) |
| every switch at two fins | 9.37% | 18.17% | 18.29% | 16.09% (seed 13) |

With one fin the dco_mismatch bench (tt, band 16, seeds 1 to 8) read 17.62% against 16.26% trimmed. With two fins the mean step at band 0 is 11% larger than the taken ladders', and at band 16 the pull-up steps are 21% above the pull-down ones, so that copy read 15.90% at band 16 at tt. The tail follows the staircase without mismatch in every case.

## Fix

None yet. The third trim stays, and the item stands on signoff/pending as fine-step-trim. A trim that meets the tail as well needs a finer quantum than one switch fin on a one-fin base, for example switches of two or more fins with one fin as the trim, and a stage ratio that evens the two ladders at band 16.
