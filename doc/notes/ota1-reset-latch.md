# OTA1 latched low in reset

The first run of sc1 with ota1 in reset held both outputs, both summing nodes and the tail
at 0 V for several cycles. In reset the reset switches tie each input to its own output, so
outputs low, input pair off and o1 at the supply is a DC solution. The CMFB node ctrl holds
its level by charge alone, so the operating point put it near 0.9 V (between the junction
leakages to vss and vdd), which turns the loads fully on and keeps o1 high. The SC CMFB then
takes several cycles to pull ctrl down, and o1 falls only as fast as a small current can
discharge the 2.9 pF Miller capacitor.

Two small sinks (0.5 uA each) now pull o1 down whenever the CMFB has taken the loads off, and
the benches start ctrl at 0 V with .ic. From there the outputs start high, which the CMFB
recovers from in a few cycles. A whole-circuit bench needs the same .ic on the ctrl node of
ota1 (xdut.xota1.ctrl), because its operating point has the same freedom.
