# Complement falls were slower than with the kit inverters at ff_hot

With single-device drivers on the and2_1 outputs, the complement lines fell in 312 ps (p1b, 10 to
90%) at ff_hot against 301 ps with the inv_8, although every other edge was faster. This was seen
in the clockgen deck run by hand with 20 ps steps. The complement inverter switches as slowly as its
input, and an and2_1 output has a 1 um PMOS for 20 um of driver gate. Our standard-threshold
PMOS likely adds to it, since on that slow edge it stays on longer than the high-threshold PMOS
of the kit cell and takes more of the pull-down current.

Each phase node is now a nand2_1 followed by our own N 1.3 / P 2 inverter, the same six devices
as the and2_1 with twice the output drive. p1b then falls in 248 ps at ff_hot. The delayed copies
got the same treatment. Their buf_2 was replaced by two inverters of our own with an N 2.6 / P 4
output, which also brought p1db below its earlier fall time.
