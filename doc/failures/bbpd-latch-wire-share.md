# BBPD offset followed the latch's own wire load

With the shunt in, the one-fin delay inverters were widened so that device capacitance would outweigh their wire. The offset then moved the other way with doubled wires. At ss_0p665v_125c with an 8-fin tail it moved by +0.39 ps between wire scales 1 and 2 with 4 + 4 fin inverters, by +0.57 ps with 6 and 4 fins, and by −0.14 ps with 2 and 4 fins. Doubling the wire on the latch's own nodes alone (tail, xd, xdb, outd and outdb) moved the offset by +1.77 ps with 3 + 3 fin inverters. The decision itself slows with wire, so a delay without a matching share of wire leaves that shift in the offset.

The inverters are now sized so that their wire share about matches the latch's. With 3 and 3 fins and the 8-fin tail the offset moved by +0.05 ps at ss. The 4-fin tail that re-centres the offset raises the latch's share, and 3 and 2 fins keep the pair in step with it. These runs were scratch copies of the bench deck with sweeps at steps of at most 2 ps, not signoff runs, so they compare sizes and do not give the offsets of the record.
