# Comparator strobe rose before phase 1 had ended

In the first clock generator the strobe was the inverse of the ungated phase 1 gate (open1)
through an inverter and a buf_4. That path has three stages against four for p1 (and2 and buf_8),
so the strobe rose about 0.3 ns before p1 fell at every corner (strobe_lead_ns = -0.30 at tt,
-0.36 at ss_cold, -0.32 at ff_hot). The comparator then began its decision while the second
integrator's phase 1 switches were still closed.

The strobe is now NOR(open1, phase1) into the buf_4. It can rise only once the phase 1 node has
fallen, and it still drops as soon as p2d falls. The clockgen bench gives strobe_lead_ns = 0.02 at tt
with the gaps unchanged.

The gate now takes the loaded p1 line in place of phase1, so that the strobe waits for the line
itself rather than for the node that drives it. With the single-device drivers the clockgen bench
gives strobe_lead_ns = 0.22 at tt, 0.39 at ss_cold and 0.15 at ff_hot.
