# Settled code above the fitted code with equal proportional legs

## Cause

With the PFD that clears through six inverters and UP and DN legs of 16 N and 14 P fins each, the settling run of the loop bench settled 0.24 code above the fitted code for 3.2 GHz at tt_0p70v_25c and 0.28 code above at ss_0p665v_125c (code_residual_pct 47.2 and 56.4, bench loop, commit f0fa91d, schematic), so loop_code_settles was missed at ss. The model bench's transfer at the same commit showed fb about 0.95 ps late at zero skew, from the common part of the UP and DN pulses, in which the DN leg's turn-off outweighed the UP leg's turn-on. The loop locks where the flop balances, about 4 ps early, and there the PFD added a further DN push. The integral path had to run the DCO faster by about 1.2 to 1.5 ps a reference cycle, which is a quarter of a code.

## Fix

The UP leg was made 19 N and 17 P fins. The model bench's transfer at tt then shows fb 0.05 ps late at zero skew, with a small-signal slope of 0.149 (bench model, tt_0p70v_25c, schematic, hand run before commit a97d5f9).
