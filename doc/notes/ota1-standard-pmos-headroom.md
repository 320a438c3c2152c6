# OTA1 first stage ran out of headroom with standard PMOS

The first cut used standard-threshold PMOS for the first-stage loads and the second stage.
At 2 uA a 2/4 standard PMOS needs a Vsg of 1.34 V at tt and 1.42 V at ss_cold, so o1 sat
near 0.4 V at ss_cold and 1.62 V, about 0.1 V above the tail. The input pair was then at the
edge of triode and the first-stage gain fell to 29 dB. A second stage of standard PMOS has
the same problem, because its Vsg sets o1.

Loads, diode and second stage are now lvt PMOS. The second stage sets o1 at vdd - 0.79 V at
ss_cold, which leaves the pair 0.55 V and the tail 0.25 V.
