# dco_stage bench window too short at the slow corner

## Cause

The first dco_stage bench held DN high from 14 to 20 ns and measured 8 periods from 16 ns. At ss_0p665v_125c the period with DN high is 0.52 ns, so the ninth rising edge fell after the end of the run, and signoff reported that dn_period found nothing.

## Fix

The run lasts 22 ns, UP is held from 8 to 15 ns and DN from 15 to 22 ns, and each window ends at least 1.5 ns after its last measured edge at the slow corner.
