# BBPD shunt stack failed the operating point

A single always-on 1-fin shunt between xd and xdb moved the offset 1.4 ps earlier at tt_0p70v_25c. A weaker shunt of two or three 1-fin NMOS in series, with every gate at vdd, moved it less, but the bbpd bench at ss, −40 °C and 0.735 V stopped before its first cycle. The transient operating point failed after gmin and source stepping ("Transient op failed, timestep too small"). With the clock low, xd and xdb are precharged to vdd, so the inner nodes of the stack see no gate drive and are held only by leakage, which is tiny at −40 °C.

The shunt is one 1-fin device, and the offset was re-centred with the tail (4 fins) and the delay inverters instead. These runs were scratch copies of the bench deck, not signoff runs.
