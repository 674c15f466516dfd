# A small period step in TRACK set lol

## Cause

The logic at commit 473218b held TRACK at the last gear, 2^-12, and set lol after four one-sided windows in a row. The proportional path is type 1, so a period step leaves a standing phase error of about 4.9 ps per code of frequency error divided by its decay of about 0.14 a cycle, and the integral path needs thousands of cycles at 2^-12 to take it out. Any step that makes the decisions one-sided for four windows therefore set lol and sent the loop back to ACQUIRE.

The step cases of the logic bench (benches/logic.py at commit 11a761f) were run on the logic of commit 473218b with `SIGNOFF_DIR=/tmp/logic_before2_run PYTHONPATH=. python3 benches/logic.py`. With 0.75 ps of DCO noise a cycle, 10 of the 12 steps of ±0.015 and ±0.15 % set lol, among them +0.015 % (0.1 mV at the slow corner) at every corner. Lock returned 230 to 580 cycles after the step.

## Fix

In TRACK a one-sided window raises Ki by one gear, toward GAIN's first gear, and a balanced window lowers it again, never below the last gear. lol is set only by two one-sided windows in a row at the first gear, and lock stays high while the gear is raised (Logic, section 4). At commit 11a761f none of the 12 small steps set lol at any corner, and the ±1.5 % steps set lol once each and locked again 454 cycles after the step (Logic, section 11.3).
