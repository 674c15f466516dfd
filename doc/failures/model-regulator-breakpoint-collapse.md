# DCO fit runs collapse at code-line corners on the regulator

## Cause

Once the DCO decks held the regulator, the model bench's DCO runs stopped with "Timestep too small" at the corners of the PWL code and band lines, although they run trap at 2 ps. fit_map stopped at 6.752 ns on vsupply#branch at tt_0p70v_25c, and fit_lock_band1_3_5_6_7_10_11_12 at 16.985 ns on vring#branch at ss_0p665v_125c (scratch runs of the model bench on commit f24f11f, the first with the band-zero period estimates moved for the slower ring, the second with the re-centred DCO of the dco work laid over it). The same fit_map deck with vdco on an ideal source ran to its end, so the stop comes with the regulator's pass device and decoupling, which put a stiff current on vdd and vdco at every corner. The loop bench's own fits stopped the same way (failure note "Band run of the loop fit collapses on a bank plate").

## Fix

neetick.fit.dco_run adds minbreak=1e-15 to the deck's options. Both decks then ran to their end, and so did copies of them with every code and band line as a tanh source in place of the PWL. The loop bench's fits take the tanh sources, because their deck is the bench's own.
