# Divider bench failed a working divider above 13 GHz

## Cause

The divider bench first accepted the k-th fb rise only within half a clock period of the kN-th clock edge. The bench run on ideal cells with a fixed clk-to-fb delay of 30 ps (tests/test_divider_bench.py) stopped at 14.5 GHz, where half a period falls below the delay, although the ideal divider never miscounts. The transistor divider at tt_0p70v_25c, with 38 ps of delay, was reported to stop at 12.5 GHz for the same reason.

## Fix

The window now runs from the kN-th clock edge to the next one, so a divider passes when it counts correctly with a delay under one clock period. The ideal-cell test now reaches the end of the search.
