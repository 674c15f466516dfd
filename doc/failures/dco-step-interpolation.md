# Fine-step figure inflated by the edge measurement

## Cause

The dco bench took each rising edge of ph0 by linear interpolation between the two samples on either side of half supply, with trap at up to 40 steps a cycle at band 0. A fine step at band 0 is about 0.4 ps of a 220 ps period, so an edge error of 10 fs is 2.5% of a step. Against a reference run of the band-0 staircase with a 1 ps maximum step (wire_scale 2, schematic, the deck of commit 6c0f6f8 cut after band 0), single steps of the bench's own run were off by up to 7.1% of the mean step at tt_0p70v_25c and 6.3% at ss_0p665v_125c. step_dev_pct read 18.10% and 18.89% where the reference staircase gives 13.58% and 13.83%. Two smaller errors added to it. An edge in the last 20 ps of a hold was counted while the next code line was already ramping, which moved that cycle by up to 0.03 ps. At tt the trap solution itself moved single band-0 periods by up to 4% of a step at 40 steps a cycle, against 0.3% at 60.

## Fix

Each edge time is a cubic through the four samples around the crossing, no edge in the last 20 ps of a hold is counted, and the fastest band of a deck runs at 60 steps a cycle. On the same waveforms the reference staircase reads 13.59% at tt and 13.87% at ss, and the 4 ps run at tt 13.63%, with no single step more than 0.31% of the mean step from the reference.
