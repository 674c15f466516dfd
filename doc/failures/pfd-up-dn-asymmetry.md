# PFD up and dn pulses unequal

With the AOI reset in place, the pfd bench at tt_0p70v_25c gave a shortest up pulse of 34.3 ps and a shortest dn pulse of 29.1 ps. There were two causes.

1. The AOI pull-down had uq at the top of the stack and dq at the bottom, so the reset delay depended on which input came last. It now has two parallel stacks in opposite order. The minima moved to 23.6 ps (up) and 20.7 ps (dn).
2. up drives NMOS leg gates and dn drives PMOS leg gates, and the NMOS gate load slows the falling edge of up. The up driver NMOS was raised from 10 to 13 fins. The up and dn widths at zero skew then differ by 1.05 ps and the minima by 0.5 ps.
