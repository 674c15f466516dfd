# Divider operating point failed in reset

## Cause

The first version of the divider reset only the third stage (z) and second stage (y) nodes of each TSPC flop. With the clock held high during reset, the first-stage node x of every flop whose d input was low connected only to devices that were off, so its voltage was set by leakage alone. The divider bench at tt_0p70v_25c with s1 s0 = 10 could not find its operating point, because gmin and source stepping both failed and left NaN on every node.

## Fix

The reset now also defines x. In the flops whose d input is low during reset (q2, q3 and the output flop), a PMOS pulls x high, which agrees with the value the first stage would drive. In the first flop, whose d input depends on the ratio, an NMOS pulls x1 low and the y1 reset keeps its output. The operating point now converges at every ratio without a shunt option.
