# BBPD decision offset from the latch aperture

The first bbpd, with d and db straight on the StrongARM input pair, flipped its decision at +9.5 ps of skew in the bbpd bench at tt_0p70v_25c. The latch decides on its inputs several picoseconds after the clock crosses half supply, so an fb edge that late still reads as early. The specification's budget allows ±3 ps.

The data were delayed to match. One inverter from the opposite pin gave +4 ps, and the same inverter at 36 nm length +3.45 ps. Two 1-fin inverters on each input gave −0.6 ps, and are kept.
