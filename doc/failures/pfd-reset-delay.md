# PFD reset path too slow

The first PFD cleared its flops through NAND(uq, dq), two inverters of delay, NAND(delayed, en) and an inverter. The pfd bench at tt_0p70v_25c measured a shortest pulse of 68 ps at zero skew, where about 15 to 25 ps is wanted.

The chain was replaced by one AOI21 gate, clrb = NOT(uq·dq + enb), with en inverted off the critical path, and the pull-ups on the clear and set paths were widened. The same bench then measured 21 ps on the later output and 26 ps on both at zero skew.
