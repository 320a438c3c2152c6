# Comparator decisions against u2 in the whole-circuit runs

In the CI run of the first cut the bit disagreed with the sign of u2 beyond the 10 mV offset
budget in 12 of 160 dcmean cycles at tt, and the same deck rerun here gave 13 (for example
+42 mV decided low in cycle 15). The comparator bench, which limits its own step to 1 ns,
decides every such input correctly, so the circuit was not the suspect.

The traces show two mechanisms, both in the solver. At the strobe's rise the decks had no time
point between about 1001.1 and 1001.7 ns, and in that one step the strobe rose, the pair's drains
discharged and the latch nodes split the wrong way. A regenerative mode integrated with a step
longer than about twice its time constant (some tens of ps here) comes out with the wrong sign,
and the truncation-error control does not see the millivolts of difference that start it. The
second is a latched StrongARM or NOR latch landing in its other state during a step of 0.6 to 7
ns that spans a clock edge (the strobe's fall, p2's rise, p2d's rise), with the strobe either high
or low. Neither has a physical driver. Damping the trapezoidal rule, Gear integration and a tighter
charge tolerance did not remove them, and a tighter truncation tolerance removed them at tt but
gave 37 unheld bits in 98 cycles at ss_cold.

The fix is in benches/chip.inc. Digital ticks from XSPICE gates drive a dac_bridge, which sets a
breakpoint at every edge, so time points are forced every 0.1 ns from the clock's fall until
2.5 ns after the strobe rises, every 0.5 ns from the clock's rise until 5 ns after the strobe
falls, and every 2 ns over the other phase edges. The windows open and close on the real edges of
the clock phases, so they follow the strobe at every corner, where fixed PWL windows would not.
With them, 98 cycles at each of tt, ss_cold and ff_hot gave no wrong and no unheld decision
(runs/decision-steps-2026-12-23.txt, which also lists every variant tried). The deck now solves
with KLU, which is about 1.4 times faster here than the default solver.

Every whole-circuit bench now prints wrong_decisions (python3 -m nuthatch.post, or the transfer
command bench), and the decisions_* rows hold it to zero.
