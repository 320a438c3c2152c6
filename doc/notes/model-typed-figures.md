# Model figures that were typed in or could go missing

The loop model (model/nuthatch_model.sv) takes its block figures from a parameter file that
nuthatch/blocks.py writes from the block runs at each corner and sample.

## Failure

The model starts every figure at its ideal value, which the SAC logic testbench relies on, and
model_main read whatever names the file held. A figure left out of the file therefore ran
ideal without a word. Two figures did not come from the blocks at all:

- The first stage's settling time was typed in as 0.95 us, taken as phase 2 from p1d's fall to
  p2's fall. Cs1's bottom plate moves only when p2d rises, so the transfer has from p2d's rise
  to p2's fall, 940 ns at tt (clockgen bench, 2026-12-24, schematic).
- OTA2's summing-node load was a2 + units12 + unit3, which is Cs2 and the three DAC units,
  7 Cu over 16 Cu (0.435). The node also holds the trim bank's series bridge capacitor, the
  switches, the drawn wiring and OTA2's input pair.

## Fix

model_main now fails on any figure that is missing or given twice, on a missing imbalance word
and on a missing gain curve, and write_params refuses a block without every figure.

The transfer time comes from a cut of benches/clockgen.sp run at the corner, with 2 ns time
steps in place of 50 ps, which moves it by about 1 ns (940.89 ns against 940.05 ns at tt) for
7 s of CPU in place of 80 s.

The load comes from benches/sumload.sp, which holds the extracted sc2 and OTA2 in phase 2,
drives both summing nodes in antiphase at 1 MHz with the outputs held at vcm, and reads the
node's capacitance and Ci2 from the source currents. OTA2's outputs go to their own holds,
because its output current would otherwise read as Ci2.

| Figure at tt | Before | Now |
|---|---|---|
| Summing node, all of it | | 1528.9 fF |
| Ci2 | | 896.2 fF |
| load2 | 0.435 | 0.706 |
| Transfer time | 950 ns | 940.9 ns |

The figures are from `signoff sim signoff/nuthatch.toml model --corner tt --samples 0` on
2026-12-24 (sc2 and OTA2 extracted). Of the 633 fF beside Ci2, OTA2's input takes 19 fF
(the same deck without OTA2). The larger load raises OTA2's leak per cycle from about 1.7e-4
to 2.8e-4 of u2, and the model's SNDR rows moved by less than the seeds' scatter.
