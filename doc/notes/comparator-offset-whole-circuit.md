# Comparator offset past its budget in a whole-circuit sample

The CI run of 2026-12-23 failed decisions_dcmean_mismatch with one wrong decision in mismatch
sample 6 of dcmean at tt. Rerunning that sample (seed 6) put it in cycle 130, where u2 read
-10.1 mV and the bit went high. It was not the solver. Sorting all 159 decisions of the run by
u2 showed a clean threshold: every input above -10.1 mV was decided high and every input below
-12.4 mV low, so the comparator in that sample had an offset of about -11 mV. The comparator
bench had read 4.0 mV rms over its own eight seeds, which puts 10 mV at 2.5 sigma, and about one
sample in eighty past it.

The input pair went from 8/0.5 to 16/0.5, the regenerative pair from 2/0.3 to 4/0.3, the
precharge switches from 0.5 to 1 um and the tail from 2 to 4 um, so the delay stays put. The
comparator bench now reads 2.75 mV rms over eight seeds at each corner (worst 5.0 mV at ss_cold),
and the delay is 1.10 ns at tt and 1.82 ns at ss_cold, as before. The same dcmean sample then
gave no wrong decision, with its threshold between -9.3 and -6.9 mV.

Each comparator input now loads OTA2 with about 25 fF more. That lowered the cmfb2 bench's jump
to 85.6 mV at ff_hot, so its step capacitors went from 4.6 to 4.8 um a side (92.4 to 107.8 mV
over the three corners). ota2_pm reads 82.1, 88.5 and 81.6 deg at tt, ss_cold and ff_hot.
