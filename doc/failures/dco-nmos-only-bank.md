# Fine steps unbalanced with an NMOS-only bank

## Cause

The first bank switched NMOS capacitors alone, with a plate switch to vss. An NMOS capacitor loads the node only while it is high, so it slows the falling edge more than the rising one, and the more bits are on, the more the pull-down legs dominate the step. The hand-run staircases at tt showed pull-up steps 1.2 times the pull-down steps at band 0 and 0.67 times at band 31, where the step deviation reached 21.5%.

## Fix

Every bit has an NMOS half switched to vss and a PMOS half switched to vdd, driven by a local inverter of the band bit, so that both edges see the same added load. The ratio of pull-up to pull-down steps then came out at 1.19 at band 0 and 1.22 at band 31 (hand runs at tt), which one scale in the sizing removes.
