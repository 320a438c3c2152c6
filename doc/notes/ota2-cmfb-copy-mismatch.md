# cmfb2: the stepped and unstepped copies started 73 mV apart

The cmfb2 testbench compares two identical copies of the second integrator, but at ss the
copies started with output common modes 73 mV apart, and the difference halved every cycle,
so it swamped the 1 mV limit. cmc has no DC path, and its operating point was left to the
solver, which at the default tolerance stops once currents agree to 0.1 %, about 2.5 nA in a
folded branch, and the common-mode gain turns that into tens of mV. The testbench now holds
cmc for the operating point at the value that the switched-capacitor CMFB settles to (found
by bisection) and runs with reltol 1e-4. The copies then agree to about 0.01 mV before the
step. The hold is a 1 kH inductor, because a 1 GH one made the time step collapse on the
clock edges.
