# PFD clear timing set by the order of arrival

The pfd bench at tt_0p70v_25c showed the difference of the up and dn widths moving about 2 ps per ps of skew within ±5 ps of zero and 1.03 beyond 15 ps. The pfd_dco bench at commit 8b306b3 measured the same thing on the DCO: a small-signal phase gain of 0.41 at tt_0p70v_25c (worst-phase slope within ±5 ps) against 0.19 to 0.23 from ±40 ps pulses.

The edge times at the outputs showed the cause. Both flops set about 45 ps after their clock edge whatever the skew, but the earlier flop cleared up to 11 ps after the later one. In the later flop the output latch node uqb (or dqb) had not yet fallen when clrb arrived, so uq fell as soon as u2 rose. In the earlier flop uqb was firmly low and had to be pulled up first. The later flop also set about 1 ps slower, because the AOI's switching kicked back onto uq while it rose.

The outputs are now taken from u2 and d2, which are low exactly from the clock edge to the clear, so the output latch was removed. A separate inverter drives each AOI input, which keeps the kickback off the output path. Six inverters now sit between the AOI and clrb, so the later flop and its drivers settle before the clear. In a PFD-only deck with the pfd bench's load, the slope near zero went from 2.1 to 1.06 at tt_0p70v_25c (1.06 at ff_0p735v_m40c), with 1.00 beyond 10 ps. With the outputs taken from u2 and d2, two inverters of delay gave 1.45, four gave 1.25, and four with the separate AOI inverters gave 1.18. The shortest pulse grew from 21 ps to 39 ps at tt_0p70v_25c.
