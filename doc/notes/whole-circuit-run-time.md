# Whole-circuit transient ran at 6 s a cycle

The first dcmean run at tt took 21 minutes for its 162 cycles, six times the plan's estimate.
ngspice reported "Reducing trtol to 1 for xspice 'A' devices": any XSPICE device in a deck (here
the bridges and d_cosim of the SAC logic) makes it tighten the truncation-error control sevenfold,
and a 5-cycle probe took 466 accepted time points a cycle, 30 % of them after rejected steps.

The configuration's spice.init now sets `xtrtol=7`, which keeps ngspice's default truncation
tolerance with the logic in the deck, and the whole-circuit decks set vntol to 10 uV and abstol
to 100 pA. The same probe then took 137 time points and 1.9 s a cycle of transient time. Gear
integration was tried too and was slower (249 time points a cycle).

The forced time points that keep the comparator's latch from flipping in the solver
(comparator-precharge-flip.md) later roughly doubled the cost, to about 3.3 s of CPU a cycle at
tt, and the benches' time limits follow that figure.
