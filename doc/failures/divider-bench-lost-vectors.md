# Divider bench lost its results between runs

## Cause

The divider bench loops over ratios and frequencies with one transient for each case. Results were first stored with let while a transient plot was current, so each new transient made them invisible. The bench at tt_0p70v_25c ended with "vector errors_2p0ghz is not available" for twelve of its figures.

## Fix

Each run's figures are copied into shell variables, the run's plot is destroyed, and the loop counters are kept in the const plot. The figures are printed with echo at the end of the run.
