# bbpd bench time step collapsed at ff

After the sweeps were shortened to ±3 ps, the bbpd bench at ff_0p735v_m40c stopped in its first sweep at 12.55 ns with "Timestep too small ... trouble with node refs" (commit e7354e3). The node refs joins the 100 Ω source resistance to the gate of its line driver. 5 fF on each driver input, as in the offset search of the loop bench, moved the stop to 2.55 ns (commit 1067b41). That search also sets chgtol to 1e-16 C, because the default of 1e-14 C is more than a node of a few fF holds, so the truncation error never shortens a step. With chgtol at 1e-16 C a scratch copy of the failing deck ran to its end in 64 s.

The bench keeps the 5 fF and sets chgtol to 1e-16 C at every corner.
