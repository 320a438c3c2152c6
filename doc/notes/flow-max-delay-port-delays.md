# The bound on en1 took in the ports' external delays

The first constraints timed bit from lclk's rise with an input delay of 1000 ns, and held every
output to 5 ns after lclk's rise with an output delay of 1995 ns. On the synthesised netlist at
the slow corner, OpenSTA then gave the path from bit to en1 a slack of -2991 ns. A path under
set_max_delay starts at the input port's external delay and gives up the output port's, so the
path arrived at 1000.9 ns against a required time of 5 - 0.2 - 1995 = -1990.2 ns.

bit is now timed from lclk's fall with an input delay of 0, because the comparator decides as
lclk falls. A max delay path leaves out the clock edge, so the bound on en1 counts from bit
itself. The outputs have an output delay of 0, and their 5 ns after lclk's rise is a
set_max_delay from the clock. At the same corner the path from bit to en1 then arrived at
0.86 ns against 4.8 ns, and the register's paths from bit kept about 1000 ns of setup slack.
