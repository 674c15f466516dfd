# adc_bridge passed X on every edge

A probe deck run by hand printed in_vec on each change and showed every rising edge arrive as 0, X and then 1, 2 ps apart, with in_low and in_high set apart.

Cause. adc_bridge reports an unknown level while the input lies between in_low and in_high. In Verilog both 0 to X and X to 1 are rising edges, so a ref edge could clock the logic twice.

Fix. The wrapper keeps the last known level of each input line and ignores X and Z. The smoke deck also sets in_low equal to in_high. tb_loop_logic drives 3 ps of X at every input edge and checks that run still rises on the 18th edge.
