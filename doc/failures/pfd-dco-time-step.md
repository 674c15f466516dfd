# Time step collapse in the PFD-to-DCO decks

The first pfd_dco runs used a maximum step of 5 ps, a sixtieth of the DCO period. At ff_0p735v_m40c the transient stopped with "Timestep too small" (step near 1e-23 s) at 4.06 ns with the first-cut PFD, and at 2.83 ns with the new PFD. At tt_0p70v_25c the new PFD stopped at 4.13 ns. A rerun with gear at the same step stopped at 0.91 ns (ff_0p735v_m40c) and at 25.3 ns (tt_0p70v_25c). Slower source edges (60 ps), `.options minbreak=1e-15` and an earlier enable did not clear it.

The decks now run with a maximum step of 2 ps. A truncated ff_0p735v_m40c deck then ran to its end, and so did the full runs at every corner. A deck that still collapses with trap is run once more with gear, and the bench prints gear_rerun = 1 when that happened. The smaller step roughly doubles the CPU time of the pulsed run.

The same runs showed a second fault. The common part of the UP and DN pulses moves the ring by up to 2 ps at every event, and over 64 events the pulsed edges drifted by more than a quarter period from the pulse-free ones, so the edge pairing failed. Edges are now paired by count from the start of the run, and a cycle that moves by more than a quarter period still fails the run. The phases now run in the inner loop of the event plan, so the drift moves the eight phases of one skew alike. The shift depends strongly on the arrival phase (it repeats every third of a period, once for each stage), so the drift still scattered the per-phase slopes by about ±0.03. Each skew's eight shifts are now interpolated onto the even grid of arrivals through their measured arrivals with a trigonometric fit, which brought the per-phase slopes at ±2 ps within 0.118 to 0.138 at tt_0p70v_25c.
