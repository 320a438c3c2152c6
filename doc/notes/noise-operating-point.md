# OTA1 noise deck found a dead operating point

The first noise run stopped on its own operating-point check: both OTA1 outputs and summing
nodes sat at 0 V, the tail current was zero and the first stage was at the supply. In unity
feedback an NMOS-input OTA has a second DC solution with the input pair cut off, and ngspice's
operating point found it. On the first try the CMFB servo's 1 TOhm was also no stronger than
ngspice's gmin on the CMFB node, so that node sat at a divider of the two.

The deck now starts the operating point from .nodeset values at vcm on the outputs and summing
nodes, and feeds the CMFB node through 1 GOhm. The noise bench still fails if the operating
point lands more than 50 mV from vcm.
