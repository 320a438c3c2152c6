# Comparator bit flips at the strobe fall in the whole-circuit run

In a rerun of the dcmean deck at tt, 7 of the cycles 2 to 111 ended with a bit that did not survive
the next precharge, and decisions of both signs were among them. An example is a +1 decision on 59
mV of input that changed to -1 within 5 ns of the strobe fall a microsecond later. The SAC logic
samples the bit on lclk, 30 ns after that fall, so it took the wrong value while the DAC paths of
the decision cycle had used the right one.

The first suspect was charge sharing at the start of the precharge. At the end of an evaluation the
high latch node (lb, say) sits at the supply while its pair drain (db) has been pulled low. When the
low latch node (la) is precharged it turns on xm4, which joins lb to db, and if db is still low lb
dips and its inverter can pulse the NOR latch. The comparator bench does not show this. With the
hold check below, no decision flips at tt, ss_cold or ff_hot. db is recharged by its own 0.5/0.15
device as fast as la rises, so xm4 never gets its threshold and lb does not dip at all. At tt the
bench still reads no flip with strobe falls of 0.3, 1 and 3 ns, with 30 fF added to da and db, or
with the drain precharge devices (xm9, xm10) taken out.

The flips come from the solver. The dcmean deck runs at reltol 1e-3 with no limit on the time step,
and the step across the strobe fall was 4.4 ns long. In that one step the strobe fell, every node of
the StrongARM stage was precharged, and bit went from 1.8 V to 0.05 V, while reset, the only input
that can clear the latch, stayed within 1 mV of ground at every saved point. A second run with
breakpoints every 1 ns from 12 to 31 ns into each cycle resolved the strobe fall in steps of about
0.05 ns and kept every bit through it. Two bits still flipped, each in a single step of 5 to 7 ns.
One was in the SR latch 41 ns after a strobe fall, with la, lb, set and reset all idle, and the
other was in the regenerative pair 40 ns after a strobe rise, with the pair fully regenerated.
Breakpoints every 0.5 ns over the first of these stretches removed that flip. None of them has a
physical driver, and the cycles on which they happen move when a solver setting changes. Setting
chgtol to 1e-15 or 1e-16, returning abstol to its default or making the supply stiff did not remove
them. reltol 1e-4 left 2 flips in the same 110 cycles and ran 2.8 times longer.

No circuit change was made. benches/comparator.sp now checks the hold itself. It drives the strobe
through a buf_2 with the modulator's timing (rise at 1001 ns, fall 18 ns into the next cycle), feeds
the inputs through 1 kOhm, and loads each output with about 100 fF. It makes decisions of ±1, ±10,
±60, ±200 and ±400 mV, each held through its own decision and the next strobe fall. hold_flips
counts the decisions whose bit or bitb crosses half the supply between 10 ns after the strobe rise
and 100 ns after the following fall. The bit is read 10 ns after the edge, not 1 ns, because a 1 mV
decision at ss_cold takes 1.8 ns.

| Corner | hold_flips | delay_ns | hysteresis_mv | offset_mv |
|---|---|---|---|---|
| tt | 0 | 1.123 | -0.002 | 0 |
| ss_cold | 0 | 1.84 | -0.002 | 0 |
| ff_hot | 0 | 0.856 | -0.002 | 0 |

Eight fixed-seed mismatch samples at tt give offsets from -5.0 to +6.6 mV (3.99 mV rms), delays from
1.128 to 1.165 ns and hold_flips = 0 in every sample. The offset was 4.3 mV rms with the earlier
bench, which fed the inputs through 2 kOhm and strobed through a buf_4.

A copy of the comparator whose reset inverter is driven by the strobe reads hold_flips = 8, so the
check does see a latch that is reset during the precharge. The whole-circuit decks need a time-step
limit or tighter tolerances around the strobe edges before their bitstreams can be trusted cycle by
cycle.

The whole-circuit decks now force time points around the strobe fall. benches/chip.inc holds a
bench source whose PWL corners fall every 0.5 ns from 10 ns to 70 ns of each cycle, repeated every
cycle. With it the tt dcmean run had no flipped bit in its 162 cycles, a bitstream mean of exactly
0.5 and step errors of 0.002 % and 0.010 % of full scale, at about twice the run time. Without it
the same deck gave step errors of 4 % to 11 %. A 10 ns limit on the time step (two flips left) and
Gear integration (more flips than trapezoidal) were tried and did not serve.

## A flip across the strobe fall in a mismatch sample

A later CI run gave 3 wrong decisions and a loop step error of 3.78 % in dcmean's mismatch sample
4 at tt, on cycles 63, 85 and 111. In each the bit changed 16 ns into the next cycle, at the
strobe fall, after a clean decision (on +63 mV in cycle 63). A rerun of the same deck to 131 us
with the comparator's nodes saved (ngspice with signoff's .spiceinit and one thread, 2026-12-25)
showed it in one step of 0.6 ns that spanned the whole strobe fall: q went from 1.8 V to 0.14 V
and qb from 0 to 1.39 V while set fell from 1.8 V to 0.11 V and reset stayed within 1 mV of
ground, so the NOR latch was left with both inputs low and landed in its other state. No
physical path does that. The precharge ticks of 2 ns allow such a step.

Closing the decision window only once the StrongARM had resolved, as well as 2.5 ns after the
strobe rise, did not change it: the same rerun flipped at the same point. Fine ticks of 0.1 ns
from the rise of the clock generator's open1, which starts the strobe's fall, until 1 ns after
the strobe had fallen kept every bit of the same rerun (64 cycles, commit c28c166).

They were not enough. In the CI run of commit 39a8d20 (runs/ci-2026-12-25-39a8d20.md) the same
sample flipped again at the strobe fall after cycle 47, whose decision was on -6.2 mV. A rerun
to 97 us showed one step of 0.6 ns (96.0160 to 96.0166 us) that held open1's whole rise and the
strobe's whole fall, so the window that open1 was to open came after the flip. The window now
opens earlier, in the clock's high half, when the slow RC node of the delayed phase 2
(slowlate2) falls below 0.55 of the supply, about 3 ns before the strobe falls, since its
sharpener trips only later and p2d, open1 and the strobe follow.
Ticks every 0.25 ns (a ring of its own) run from there until 1 ns after the strobe has fallen
(benches/chip.inc). A rerun of that sample's deck to 97 us then kept every bit through cycle 47,
with 43573 accepted time points against 41203 for the CI's deck (+6 %); the same window at
0.6 of the supply with 0.1 ns ticks also kept them, at +27 % (2026-12-25). This was checked on
that one sample's first 48 cycles, and on three more flips of the same CI run, all at a strobe
fall in the first cycles: dcmean's mismatch sample 7 (cycle 4) and the transfer bench's levels 2
and 3 (cycle 3). Reruns of those decks to 14 us and 12 us with the new window kept every bit
(2026-12-25). No whole CI run has yet been made with it.

## A flip of the latched StrongARM in the start-up

With the strobe-fall ticks in place, the dcmean run at ss_cold gave one wrong decision, in cycle 2:
a clean decision on -102 mV at 5.0 us turned into a +1 at 5.35 us, in phase 2 with the strobe
high. A rerun to 6 us with the comparator's nodes saved showed one step of 32 ns (5.319 to
5.351 us) over which u2 swung from -30 to +78 mV in the start-up transient and la, lb, q and qb
all changed state, with the tail on and la's only pull-down off. No device can do that in a
latched StrongARM. The phase-edge ticks (every 4 ns) were then run through the first 12 us
after the supply was up (commit 39a8d20). Reruns of the dcmean deck to 30 us at ss_cold, tt,
ff_hot and mismatch samples 1 and 4 gave no wrong decision in cycles 1 to 13, but in the CI run
of 39a8d20 the start-up bench at ff_hot did not finish within its 25 minutes; a rerun of that
deck to 36 us had taken more than 8 minutes of CPU when it was stopped, against 53 s without
the window. The window was taken out again. With the strobe-fall window described above and no
start-up window, a rerun of the ss_cold dcmean deck to 14 us gave no wrong decision in cycles 1
to 5 (2026-12-25). The flip came from the solver's step, not from the circuit, and another
trajectory may meet one like it; no whole CI run has yet been made on this state.
