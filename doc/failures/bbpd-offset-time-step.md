# BBPD offset moved with the time step

With the shunt, 3 + 3 fin delay inverters and a 6-fin tail, the bbpd bench at ss, −40 °C and 0.735 V read the offset at −0.80 ps from sweeps whose steps were at most 2 ps. Its resolution run 0.1 ps to the early side (−0.905 ps at the pins, steps of at most 1 ps) then decided late. A fine sweep downward flipped at the same skew as the one upward, to within its 0.04 ps step, so the latch kept no memory of the previous decision. The same deck read −1.01 ps with steps of at most 1 ps in the sweeps and −1.05 ps with 0.5 ps. These runs were scratch copies of the bench deck with the corner's header written by hand, not signoff runs.

The fine sweep and the resolution runs now take steps of at most 1 ps. The coarse sweeps keep 2 ps, because they only place the fine sweep.
