# DCO bench hold too short at fast and hot with low supply

## Cause

At ff_0p735v_m40c with 125 °C and 0.665 V (`make crossings`, commit 1814fc6) the dco bench stopped with "fewer than two whole cycles between 1.57e-09 s and 2.178e-09 s" at both wire scales. The bench sized every hold from a band-0 period of 190 ps chosen by the process letter alone, while at that crossing the ring runs about 26% slower than at its own corner (dco_stage, band 16, code 16: 2.691 GHz against 3.380 GHz).

## Fix

The estimate keeps each process letter's band-0 period at that letter's own corner supply and temperature, and grows by 0.2% for every millivolt below that supply and by 0.15% for every kelvin above that temperature. It never shrinks, because FinFETs at low supply can run slower cold than hot. At the three corners of the specification the holds are unchanged. At the crossing the estimate grows by 42%, against the 26% that the ring needs.
