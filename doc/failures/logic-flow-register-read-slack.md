# Register read path left 5 ps of setup slack

With 1000 ps of input delay on addr and 1000 ps of output delay on rdata, the combinational read path had 5.37 ps of setup slack at the slow corner after the clock tree was built. The hold repair had put four to six buffers on each addr input, because the flops' clock arrives about 145 ps after ref at the port and the host inputs have a minimum delay of 0. Those buffers sit on the read path too.

The host budgets were cut to 800 ps in and 800 ps out, which leaves 900 ps for the decode and the buffers. The minimum delay stays at 0. In the routed layout of the flow bench at 85cf6af the read path is no longer the worst of the ref group, whose worst setup slack at the slow corner is 335 ps on the half-cycle path from the early flop to the accumulator.
