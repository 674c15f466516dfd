# Divider transient stopped on a collapsed time step

## Cause

The divider bench at tt_0p70v_25c and 2.0 GHz used a maximum step of one fiftieth of the clock period (10 ps). The transient stopped at the first rising clock edge after reset with "Timestep too small, trouble with node clk". The same clock source and buffer ran without the flops, so the step limit and the TSPC switching together caused it. A 5 ps limit still failed later in the run, and 4 ps and below ran to the end.

## Fix

The bench limits the maximum step to the smaller of one fiftieth of the period and 1 ps, because at ff_0p735v_m40c a 2 ps limit still failed at 6.5 GHz. The bench also fails a run whose last time point falls short of the requested end time.
