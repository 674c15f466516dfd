# A 56-bit d_cosim output carried nothing

A probe deck run by hand put the wrapper's 56-bit out_vec through d_cosim on Icarus, and every observed bit stayed at 0 while the Verilog side showed the right values. The same deck with a 32-bit output worked.

Cause. The Icarus shim in ngspice 45 keeps one 32-bit word of value for each port, so a wider port does not reach ngspice.

Fix. The wrapper splits out_vec into out_vec_low[0:31] and out_vec_high[32:55]. Because the shim places the ports one after another, an instance still lists 56 output nodes in bit order. tb_loop_logic and benches/cosim_smoke.sp cover the split.
