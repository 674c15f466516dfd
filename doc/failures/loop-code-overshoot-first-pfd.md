# Settled code overshot the fitted code with the first-cut PFD

## Cause

With the first-cut PFD and both proportional legs at 19 N and 17 P fins, the settling run of the loop bench settled 0.42 code above the fitted code for 3.2 GHz at tt_0p70v_25c (commit 31805c4), so loop_code_settles read 84.7% against its limit of 50. The code sat at 17 with short dips to 16 while the phase error ran in a sawtooth from −6 to −2 ps. At ss_0p665v_125c (commit ff56c56, flop search on gear) the code moved from the preset of 17.20 past the fitted 17.70 to 18.23, and the row read 107.9%, which it also reads for a reversed integral path, although this was an overshoot. The mean errors were −3.8 and −4.50 ps. With fb early the DN pulses are wider than the UP pulses, which slows the ring, and the integral path makes up for it with a higher code. The PFD's slope of about 2 near zero skew (failure note "PFD clear timing set by the order of arrival") accounts for about 0.2 code, and the other half was not traced.

## Fix

The PFD was changed to clear after six inverters, with its outputs taken from the set nodes, and the legs were resized from the measured transfer (failure notes "PFD clear timing set by the order of arrival" and "Loop bandwidth three to four times the limit"). With equal legs of 16 and 14 fins the settled code then lay 0.24 code high at tt and 0.28 at ss (failure note "Settled code above the fitted code with equal proportional legs"), and the UP leg of 19 and 17 fins brought loop_code_settles to 8.56% at tt and 2.28% at ss (commit a97d5f9).
