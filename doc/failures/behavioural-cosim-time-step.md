# Cosim: time step collapses around input edges

## Cause

loop_behavioural at typical, with the stand-in logic, ran at about 2,000 time points a nanosecond and then fell to steps of 6 to 25 fs. With the default queue_size of 128 this happened at 11.27 ns, just after a rising edge of ref. With queue_size=20000 the run passed that point, closed the loop (run rose at 41.33 ns and the first fb edge came 3 ps before ref at 43.76 ns) and then collapsed again at 47.496 ns, where fb starts to fall 15 ps ahead of a falling edge of ref. 692 time points had been rejected by then. Declaring the cosim reversible (irreversible=0) made the transient abort with "Timestep too small" at the first edge of ref the logic saw (3.75 ns).

## Fix

Not found. The deck keeps queue_size=20000. The pattern (steps halving and doubling between 6 and 25 fs) matches the recovery path of d_cosim, which retries a breakpoint in steps of a thousandth of the remaining interval after a rejected time point. Fewer rejections around the models' output edges, or a cosim output delay that keeps the logic's events clear of the rejected interval, are the next things to try.
