# Behavioural DCO: no operating point with run high

## Cause

loop_behavioural at typical failed gmin and source stepping in the operating point and then crawled. The logic's outputs are held at zero until Icarus has run, and the complemented run line is then high, so the phase capacitor of dco_model was charged by about 3 A with only a 1 TΩ path to ground. That circuit has no DC solution. The same start-up glitch let the phase run for about a nanosecond before the logic pulled run low, so the ring did not start from its rest state.

## Fix

The charging current is zero in the operating point (time = 0). While run is low a second source pulls the phase within about 10 ps to the nearest rest point, a whole number plus 5/6, so ph0 first falls a sixth of a period after run rises however run has moved before. The operating point then converged at once, and the first fb edge of the loop came 3 ps ahead of ref.
