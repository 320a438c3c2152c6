# Forced time points doubled the whole-circuit run time

The whole-circuit decks force time points over the decision, the precharge and the phase edges
(comparator-regeneration-step.md). A profile of 12 cycles at tt with the ticks of that note took
867 accepted time points a cycle and 31878 iterations; the same deck with no forced time points
took 201 points and 14375 iterations, less than half the CPU. Whole-circuit decks are most of
CI's CPU, and CI was over its 30 minutes and 180 CPU minutes.

Cause: every tick's bridge sets a breakpoint, and after each breakpoint ngspice cuts its step to
a tenth and then at most doubles it. A tick every 0.5 ns therefore gave about 11 time points a
nanosecond over the precharge window, not two, and a tick every 2 ns gave steps well under 1 ns
over the phase edges.

Tried (runs/pacing-cost-2026-12-24.txt): temporary breakpoints from XSPICE triangle oscillators,
which skip the cut, gave no fewer points and more rejected steps; bridges whose ramps meet, so
that the breakpoints are evenly spaced, changed nothing. Dropping one window at a time showed
the cost spread over all three.

Fix: the precharge ticks now come every 2 ns and the phase-edge ticks every 4 ns, which keeps
steps in those windows within 1 ns and 2.1 ns; the decision ticks stay at 0.1 ns. A cycle now
takes 570 points and 23783 iterations, a quarter fewer. The latch flips of the earlier runs came
in steps of 0.6 to 7 ns across a clock edge, so this range was not safe by argument: it rests on
160 dcmean cycles at each of tt, ss_cold and ff_hot with no wrong or unheld decision, and on the
decisions_* rows, which every CI run checks on each whole-circuit bench.
