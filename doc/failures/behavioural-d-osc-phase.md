# Behavioural DCO: d_osc misplaced the proportional path

## Cause

The first dco_model used the XSPICE d_osc oscillator, with its control input set by the band, the fine code and the UP and DN legs. A 200 ps UP pulse at band 16, code 16 (typical, 0.70 V) advanced ph0 by 18.0 ps where Kp = 0.13 gives 26.0 ps, and a 2 ns pulse gave 251.7 ps against 260 ps. d_osc applies a new frequency to the whole cycle in progress, so every change of frequency moved the next edge by the fraction of the cycle already run times the step in frequency. The loop would have seen a proportional gain that depends on where in the DCO cycle each PFD pulse lands. The same runs showed that d_osc starts every transient at phase zero whatever its init_phase.

## Fix

The phase is now integrated on a capacitor (Cphase, in cycles) by a current equal to the frequency, and ph0 is a function of that phase with linear edges. The same two pulses then advanced ph0 by 26.0 ps and 260.0 ps, and the first falling edge of ph0 came 52.1 ps (a sixth of 312.5 ps) after run crossed half supply. Both checks were run on a scratch testbench that drives the model's code, band, run and UP lines from sources.
