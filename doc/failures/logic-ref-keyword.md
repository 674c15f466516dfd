# The port name ref did not compile

The first compile of rtl/neetick_ctrl.sv with iverilog -g2012 stopped with syntax errors at the port list and at every use of ref.

Cause. ref is a SystemVerilog keyword (an argument direction), so it cannot be an ordinary identifier.

Fix. The port is declared as the escaped identifier `\ref `, which keeps the name ref for instances and for the flow, and is assigned to an internal net named clock. Instances connect it as `.\ref (signal)`. Yosys with read_slang accepts the same source.
