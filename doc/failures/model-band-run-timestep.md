# Time step collapse in the band run

With the divider replaced by its clock buffer, the band run at tt_0p70v_25c stopped at 1.90 ns with "Timestep too small" on node run, and the gear rerun stopped at the same place. The last inverter of the buffer, which stands for the clocked fins of the divider's flops, drove only the 0.15 fF of a local net.

Fix. That node carries 2 fF for the flops' clocked nodes. The same deck then ran to its end under trap in 18.6 CPU seconds. The collapse moves with small changes to the deck (doc/failures/dco-timestep-collapse.md), so the gear rerun stays in place and is named on stderr.
