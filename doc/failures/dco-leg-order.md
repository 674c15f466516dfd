# Fine steps too small with the switch at the output

## Cause

The first half-legs had their switch next to the output and their data devices next to the rail, with two-device pull-down legs and three-device pull-up legs. The band-0 staircases with the fixed load alone (hand runs at tt, ss and ff) gave a fine range of 3.3% at tt, 2.3% at ss and 4.4% at ff against the 6% planned. The pull-up steps were 0.09 to 0.13 ps and the pull-down steps near 0.3 ps at tt, where 0.38 ps was wanted. While a leg's data devices are off and its switch is on, the inner nodes follow the output to the wrong rail, and the leg must recharge them before it helps the next edge. The DC resistance at vdd/2 does not see this.

## Fix

The data device now sits at the output and the switch at the rail, so the inner node waits at its rail. Both sides are two-device stacks. The same staircases then gave 5.3% at tt, with pull-up steps about 0.6 of the pull-down steps. The remaining difference between the DC model and the ring was then carried by a scale and tilt in the sizing script. The 20 nm legs are trimmed from their measured steps instead (DCO design record, section 3.2).
