# Ring flicker cancelled between the pull-up and pull-down

The ring's flicker term of each node was taken as the square of the cycle mean of h·√K, with K the node's total flicker density at each instant. The pull-up's flicker acts on the rising edge, where the ISF is positive, and the pull-down's on the falling edge, where it is negative, so the two lobes cancelled and the node gave about (A_p − A_n)² instead of A_p² + A_n² for two independent devices. At ss_0p665v_125c the estimate showed a Γdc of 0.074 against a Γrms of 1.159, and only 0.077 ps of the ring's 0.592 ps was flicker (commit fe5a429).

Fix. The noise deck asks ngspice for a summary at every frequency point, so the OSDI BSIM-CMG devices give their own total and 1/f densities in the noise1 plot (onoise_n.xstage0.npa and onoise_n.xstage0.npa_1overf, for example). Each device is taken as an independent source, its flicker term is the square of its own cycle mean of h·√K, and the terms are summed in power. The device densities must add up to the node's own within 0.1% at every frequency, so a device left out of the deck or the file stops the estimate.
