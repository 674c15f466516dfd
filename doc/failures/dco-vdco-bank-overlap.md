# Band overlap lost at ss with doubled wires on the lighter fixed load

## Cause

To bring range_high back at ss on vdco, the fixed load of every bank went from 1650 to 1440 NMOS and PMOS fins, which took band 0 at ss with doubled wires from 3.023 to 3.350 GHz at code 31. The bank unit went from 92 to 83 fins, 0.90 of its size, on the estimate that the fixed load was 77% of the band-0 node. The node shrank further than that, so the band step grew against the fine range, and band_overlap_wire2 read 2.40 codes at ss_0p665v_125c against at least 4 (`signoff sim signoff/neetick.toml dco --corner ss_0p665v_125c -j 2`, uncommitted tree on bbacf02, with the leg run device of 512 fins). The same run read 7.52 codes with normal wires, and fine_step 18.77% at band 16, with P14 on two switch fins stepping 18.8% over the mean.

## Fix

The bank unit is 71 fins. With P14 on one fin and Npa at 68 fins, the overlap read 9.41 codes at ss with normal wires, 6.90 at tt and 8.40 at ff with doubled wires, and the design record gives the figures as built.
