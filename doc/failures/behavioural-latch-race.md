# Behavioural divider: slave outputs raced through the next master

## Cause

The first continuous-time divider_model counted wrongly on a scratch testbench at 0.70 V (3.2 GHz clock, divide by 8). Its state drifted to levels between 0 and 1 within a few clock cycles, and fb rose 160 ps after the eighth clock edge instead of 38 ps. Every master closed and every slave opened at the same clock level, half supply. Each slave started to move while the next master was still partly transparent, so the counter had no hold margin.

## Fix

The slaves now open at 0.65 of the supply, about 3 ps after the masters close at half supply. The same testbench then counted 0001, 0000, 1000 through 0011 cleanly, with fb 38.0 ps after the eighth edge, high for 312.5 ps, and periods of 6, 7 and 8 clocks. The bbpd_model flop uses the same split on its delayed clock.
