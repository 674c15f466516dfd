# Loop settled 13 ps late because fbb led fb

## Cause

The first transistor loop (bench loop, tt_0p70v_25c) held lock but settled with a mean phase error of +12.9 ps at the flop's inputs, and the integral path hardly moved the code (residual 90% of the half-code preset offset). A 110 ns rerun of the same deck with early, up, dn and fbb saved showed fbb falling 19 ps before fb rose. fb drove the PFD, the flop, the logic input and 40 µm of wire from a 2-fin inverter, with a 53 ps rise from 20 to 80%, while fbb drove only the flop and 20 µm in 20 ps. The StrongARM decides on fb − fbb, so the skew moved its threshold to about +10 ps, and the loop balanced its decisions there.

## Fix

The divider's fb and fbb inverters are now 6 fins each, behind a 2-fin transmission gate and inverter. At the top level, fbb is routed beside fb (40 µm) and carries three line_driver inputs as dummies for the PFD and logic inputs on fb.
