# PFD operating point at ff, -40 °C

The pfd bench at ff_0p735v_m40c failed before the transient: gmin and source stepping both failed, and the node voltages came out as NaN. The PFD alone with DC inputs failed the same way at −40 °C and at −30 °C, while single devices and an inverter solved. With ref, fb and en low, the middle nodes of several NAND3 stacks (u2b, ubna, ubnb and their dn twins) sit between two devices that are off, so only leakage sets them, and at the fast cold corner there is too little of it for the solver.

The bench now starts the transient from zero with uic. en is low from the start, so the flops are held reset while the supplies settle, and the first ref edge comes at 2.5 ns. The ff run then completed.
