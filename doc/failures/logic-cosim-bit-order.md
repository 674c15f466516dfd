# d_cosim connects the leftmost bit first

A probe deck run by hand drove the first node of the input list and the Verilog side saw it on in_vec[3], not in_vec[0]. Outputs were reversed in the same way.

Cause. The Icarus shim maps the first node of each port to its most significant bit, so a port declared [3:0] needs its nodes listed from bit 3 down.

Fix. The wrapper declares its ports with ascending ranges (in_vec[0:3], out_vec_low[0:31], out_vec_high[32:55]) and copies them bit by bit, because a whole-vector assignment between opposite ranges reverses the bits. A deck then lists `[ref fb early rst_n]` and `[o0 ... o55]` in bit order, as the loop deck does.
