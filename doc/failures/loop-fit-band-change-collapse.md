# Band run of the loop fit collapses on a bank plate

## Cause

With the regulator in the loop bench's first fit transient (band 0, 16 and 31 at code 16) and a nodeset on vdco, the run at tt_0p70v_25c stopped with "Timestep too small" at 6.701 ns on node xdco.xbank0.pl0. That is the end of the 20 ps PWL ramp of the band lines at the change from band 16 to band 31. A copy of the same deck with the earlier nodeset (ph0 and ph2 at vdd, none on vdco) ran to its end, so the stop follows the path of the solution through the ramp's corner rather than a fault of the circuit (scratch copies of the deck of commit 676144d, trap at 2 ps, one run each).

## Fix

Every code, band, leg and control line of both fit transients is a tanh source (neetick.ngspice.smooth_source) with the same 20 ps edge, which sets no breakpoint, and a 0 V source behind it keeps the charge that each line draws readable. The first fit transient at tt then ran to its end and gave band 3, code 9.909 for 3.2 GHz, against 9.911 from the PWL deck with the first hold 2.5 ns after run, and vdco lay within 0.050 mV of its mean in every measured hold (scratch run of the fits of the loop bench of commit 11754fb).
