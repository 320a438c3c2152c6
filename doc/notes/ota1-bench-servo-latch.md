# ota1 bench operating point latched through the CMFB servo

The ota1 bench gives the CMFB node its DC level from a sensing servo (output common mode
minus vcm plus the bias diode's voltage, through a large inductor). At ss_cold the operating
point of some configurations converged with ctrl near -1.4 V and ibias near -0.8 V, and the
loop gain never crossed 0 dB. With ctrl below ground, the refresh switch from ctrl to the
refresh capacitor conducts although its gate is low, and in phase 1 the other refresh switch
connects that capacitor to ibias. The servo read ibias and drove ctrl lower, which closed a
positive loop.

The servo now reads a copy of the bias diode with its own 10 uA. The outputs are also held
2 mV apart at the operating point, because the exactly balanced circuit converged to a false
state in some runs.
