# Complement lines led the true lines with single-device drivers

When the phase line drivers were first built from single devices, each true line was a buffer
with a 1 um NMOS / 2 um PMOS first stage and an N 5 / P 8 output, and each complement was one
N 5 / P 8 inverter on the same phase node. On a rising phase the complement fell 0.25 ns before
the true line rose at ss_cold (clockgen bench, complement_skew_ns = 0.25, against 0.13 with the
kit cells). The complement's NMOS turns on early on the rising node, while the true line waits for
its first stage to pull down 13 um of output gate through 1 um of NMOS.

The first stage now has a 3 um NMOS and a 3 um PMOS. The skew is 0.055 ns at tt, 0.077 ns at
ss_cold and 0.057 ns at ff_hot in the clockgen bench.
