# sc2: P-side sampling capacitors left floating

The first operating point of the ota2 testbench reported a singular matrix at `xsc2.sampp`
and fell back to a transient operating point. The four P-side Cs2 capacitors were drawn to a
net named `sampp`, while the input and vcm switches drive `samp`, so the P side sampled
nothing and the loop saw an unbalanced summing node. The capacitors now connect to `samp`,
and the operating point converges without source stepping.
