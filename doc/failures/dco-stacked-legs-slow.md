# Fine range lost at band 0 with long leg stacks

This note belongs to the 20 nm design, whose first attempt is recorded in the failure note "First 20 nm DCO failed at the fast corner" and which landed at commit b9a54c7.

## Cause

The first 20 nm legs were picked from the DC menu against the recurrence's targets: three one-fin NMOS data devices over a switch of 2 to 10 fins (25.2 to 22.7 kΩ) and four one-fin PMOS data devices over 2 to 12 fins (45.7 to 41.6 kΩ). In hand runs at tt_0p70v_25c the pull-down steps were 0.61 ps and the pull-up steps 0.40 ps at band 16, against 0.745 ps for T0/512, and 0.31 ps and 0.14 ps at band 0, against 0.446 ps. The inner nodes of a long stack charge and discharge through the stack itself and do not settle within the edge of a fast band, so the legs lose more of their strength the faster the band. The fine range at band 0 came out at 3.3% of the period against a band step of 4%, and neighbouring bands did not overlap at all (overlap of −6.2 codes at tt).

## Fix

Every half-leg is two one-fin data devices over its switch. With identical (2, 1) legs both sides stepped close to T0/512 at band 0 (0.40 to 0.49 ps against 0.446 ps) and about 1.1 times it at band 16, so the step target was set at 1.12 × T0/512 and the legs trimmed by their switch fins from there.
