# Clock line edges were read at the bench's time step

The clockgen bench ran with a 0.2 ns maximum step, and its 10 to 90% rise and fall times came out
between 0.1 and 0.45 ns, and the identical p1 and p2 drivers differed by up to 70 ps. The same deck
with 20 ps steps gave 50 to 390 ps, and the 62 ps fall of p1 at ff_hot read as 222 ps at the coarse
step. The strobe lead of about 0.1 ns was just as close to the step.

The bench now runs with 50 ps steps, which takes about 1.7 minutes a corner. Its edge figures are
within about 20 ps of the 20 ps run on the slow edges that set phase_edge_ns.
