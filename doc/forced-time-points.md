# Forced time points

In a long time step ngspice can integrate the StrongARM's regeneration with the wrong sign,
and a latched StrongARM or NOR latch can land in its other state when a step of a few ns spans
a clock edge. Neither has a physical cause, but both put wrong bits into the loop. The
whole-circuit decks (benches/chip.inc) therefore force time points from XSPICE ticks whose
bridges set a breakpoint at every edge, in windows that open and close on the real clock
phases: every 0.1 ns from the clock's fall until 2.5 ns after the strobe rises, every 0.25 ns
from about 3 ns before the strobe falls until 1 ns after, every 2 ns
from the clock's rise until 5 ns after the strobe falls, and every 4 ns over the phase edges.
runs/decision-steps-2026-12-23.txt lists the variants tried and
runs/decision-steps-2026-12-24.txt one that opened the windows later and failed at ss_cold.
ngspice cuts its step to a tenth after every breakpoint, so the ticks cost far more time points
than their spacing suggests; runs/pacing-cost-2026-12-24.txt measures that and the spacing now
used, which took a quarter fewer iterations than ticks every 0.5 ns and 2 ns and gave no wrong
decision in 160 dcmean cycles at each corner (doc/notes/forced-time-point-cost.md).
The decks solve with KLU, about 1.4 times faster here than ngspice's default solver, and set
xtrtol = 7 so that the XSPICE devices do not tighten the truncation error sevenfold.

A whole-circuit cycle has about 570 time points at tt with the second integrator extracted (a
12-cycle cut of the agree deck, runs/pacing-cost-2026-12-24.txt), against 867 with the ticks
before, which cost about 2.9 s of CPU a cycle with few decks beside it and 3.5 s when every
core ran a deck.


A later variant bounded the step in the same windows with gated sines on bench capacitors in
place of the ticks, so that no breakpoint fell inside a window. It took 15 % fewer iterations
with the same largest steps, but at ss_cold and ff_hot it gave 5 and 2 wrong decisions in 160
dcmean cycles, so the ticks do more than bound the step and they stay
(runs/pacing-sine-2026-12-24.txt).

The window across the strobe fall came last. A step of 0.6 ns across that edge let the NOR latch
land in its other state in mismatch samples (doc/notes/comparator-precharge-flip.md). It opens
when the clock generator's slow phase-2 node falls below 0.55 of the supply, about 3 ns before
the strobe falls, and ticks every 0.25 ns until 1 ns after the fall. In a rerun of mismatch
sample 4's dcmean deck to 97 us (48 cycles, tt, 2026-12-25, ngspice with signoff's start-up
file, ota2 and sc2 extracted) it raised the accepted time points from 41203 to 43573 (+6 %)
against the deck of commit 39a8d20. A window from open1's rise (commit c28c166) came too late,
and a start-up window of phase-edge ticks over the first 12 us (commit 39a8d20) made the
start-up bench at ff_hot overrun its time-out, so neither stays.
