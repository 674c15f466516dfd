# Behavioural PFD: the clear stalled halfway

## Cause

The first continuous-time pfd_model gave UP and DN pulses of 119 ps at zero skew on a scratch testbench at 0.70 V, where about 26 ps was wanted. The clear was a smooth function of the reset timer. It began to pull both flops down while the timer was still below its threshold, which lowered the timer's input, and the loop settled with UP and DN near 0.46 and the clear released.

## Fix

The clear is now a latch that sets when the timer passes 0.55 and resets only when it falls below 0.45. The flops are fully cleared long before the timer falls that far. The same testbench then gave 26.0 ps at zero skew and 45.4 ps and 25.4 ps at 20 ps of skew.
