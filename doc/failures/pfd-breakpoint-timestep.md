# Time step collapse at source breakpoints

The pfd bench at tt_0p70v_25c aborted with "Timestep too small" (time step near 1e-24 s) at an edge of the fb source, first with a pulse source of period 2.505 ns and then with a PWL source. The fault follows the source corners, not the circuit, and moved with the maximum step. The bbpd bench showed the same fault with pulse sources.

In the pfd bench `.option minbreak=1e-15` cleared it. In the bbpd bench it did not, and a 100 Ω source resistor between each source and its line driver did. The bbpd offset sweep in neetick/bbpd.py still collapses with a maximum step of 4 ps or more, so it runs at 2 ps.
