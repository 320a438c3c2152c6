# Comparator bench read hysteresis that the circuit does not have

The first bisection of the comparator's trip points gave 8.9 mV of hysteresis at tt, nearly twice
the 5 mV budget, with the two trip points at +4.46 mV and -4.46 mV. The circuit precharges every
internal node of the StrongARM stage and isolates the SR latch behind inverters, so there was no
path for the previous decision to reach the next one.

The cause was the solver. Near balance the regenerative pair amplifies whatever error the
transient leaves, and at the default reltol of 1e-3 that error is a few millivolts on nodes at the
supply. The decision then followed the previous one. With reltol 1e-5, abstol 1e-14 and vntol 1e-8
the trip points moved to within the search's 2.4 uV resolution of zero, and the delay at tt fell
from 1.02 ns to 0.82 ns.

benches/comparator.sp now sets these tolerances itself. The search range was also widened to
±20 mV, and a trip point at its edge gives no figure rather than a clipped one.
