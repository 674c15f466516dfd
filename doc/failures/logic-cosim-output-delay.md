# d_cosim outputs arrived 1 ns late

The first run of benches/cosim_smoke.sp showed run rising 54.02 ns into the run, 1.01 ns after the ref edge that set it.

Cause. d_cosim has a `delay` parameter for its outputs whose default is 1 ns, like the other XSPICE digital models.

Fix. The smoke deck sets `delay=1p`, the smallest value the model accepts, and run then rose about 12 ps after its edge, through the bridges. Any deck that uses the wrapper must set it too.
