# TRACK gear climbed on correlated decisions in a quiet loop

## Cause

In TRACK a single one-sided window (28 or more decisions of one sign in 32) raised Ki by one gear. Near lock the proportional path decays about 0.87 a cycle, so successive decisions are correlated over about 16 cycles and a window holds about two independent samples. About one window in ten then comes out one-sided in a loop with no frequency error at all. The model bench at commit 4d4debf, with 0.75 ps of walk a cycle and no edge noise, read 3.1, 15.6 and 43.75 % of the judged TRACK cycles above the last gear at tt, ss and ff. It read 0 % later only because the edge blocks' kT/C bounds, added as white noise on every fb edge, broke the correlation. At the raised gears the loop is wider than the bandwidth and peaking rows describe (13 to 15 MHz and about 3 dB at 2^-8 with a sigma_e of 1.4 ps, in the loop model).

## Fix

A gear is raised only when a window is one-sided with the same sign as the window before it (Logic, section 4). A frequency error keeps its sign from window to window, while the correlated noise of a quiet loop does not. lol likewise needs a repeated window at the first gear after a one-sided window there. The loop model's GearRule carries the same rule. The model bench now runs 16 quiet TRACK seeds at each corner with the estimated walk and the edge noise at zero, at 0.5 ps and at its bound, and the project row track_quiet holds the zero-noise share at 1 % or less. At tt (`signoff sim signoff/neetick.toml model --corner tt_0p70v_25c -j 1`, commit 335e208, model fitted to schematic runs) all three sets read 0 % and never left 2^-12. The supply steps of the logic bench kept their results: no lol at ±0.015 and ±0.15 %, and a relock after ±1.5 %, which now sets lol after seven one-sided windows instead of six.
