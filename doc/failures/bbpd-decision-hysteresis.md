# BBPD threshold depended on the held decision

With the SR latch inputs wired straight to the StrongARM outputs, the bbpd bench at tt_0p70v_25c found the flip at −0.58 ps when the skew swept up and at −1.30 ps when it swept down. The held state of the SR latch loads outd and outdb unequally, so the threshold moved with the previous decision.

Two inverters now sit between each latch output and the SR latch. The first one sees the same precharged input on both sides in every cycle. Both sweeps then flip at −1.30 ps.
