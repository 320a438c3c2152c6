# Loop model

model/nuthatch_model.sv is a real-number SystemVerilog model of the loop, stepped once a clock
cycle, with rtl/sac_ctrl.sv itself as its SAC logic. Its two integrators are the loop equations
of the README with the blocks' own figures:

    u1[n+1] + (1 + a1) g(u1[n+1])  =  u1[n] + g(u1[n]) + a1 (x[n] + n1[n] - f1[n])
    u2[n+1] (1 + (1 + c2)/A2)  =  u2[n] (1 + 1/A2) + a2 u1[n] - w12 v[n] - k12 - w3 (e[n] + |e[n]| k3)

    g(u) = integral from 0 to u of du / A1(u)

The first line is the charge balance of an integrator whose OTA has the gain A1(u) at output
u, so a gain that falls towards the ends of the swing bends the transfer as the transistors
would. Its result then settles through OTA1's time constant and slew rate within the transfer
time and is clipped at OTA1's swing. w12 and k12 are the signed and even parts of units 1 and 2,
w3 and k3 those of unit 3 at the trim word held on the pins, and c2 is everything at OTA2's
summing node over Ci2. The comparator decides on u2 against its offset and hysteresis, and n1
is the noise bench's in-band sum as white noise at the input, drawn from a seeded generator
(xorshift64* and Box-Muller).

## Block figures

The figures come from block runs at the same corner and mismatch sample, made inside each
command bench through signoff's header and netlist (nuthatch/blocks.py). The model refuses a
parameter file that lacks any figure, so no figure silently falls back to an ideal value.

| Figure | Block run |
|---|---|
| OTA1's gain at 13 points over ±0.6 V single-ended, its time constant in phase 2 | benches/ota1.sp, the clocked integrators held in phase 2, with its swing list widened |
| OTA1's slew rate | its tail current from the same run over the Miller capacitor at the corner |
| a1 | Cs1 and Ci1 of sc1, measured at the corner |
| a2, units 1 and 2, unit 3 at trim levels -15.5, -0.5, +0.5 and +15.5 | benches/unitcharge.sp, the clocked second integrator with its comparator |
| c2, the summing-node load | benches/sumload.sp, the capacitance at OTA2's summing nodes in phase 2, with the trim bank, the switches and OTA2's input |
| Transfer time | a cut of benches/clockgen.sp, from p2d's rise (Cs1's bottom plate moves) to p2's fall (its top plate leaves the summing node) |
| OTA2's gain | benches/ota2.sp, its gain copy alone |
| Comparator offset and hysteresis | benches/comparator.sp, its trip-point search in 6 steps (0.6 mV) |
| Input noise | the noise bench's terms (.noise of OTA1 held in phase 2, and kT/C) |

Unit 3's imbalance at the other trim words is linear in the level between the measured ones, on
each side of zero. The model is built with Verilator in each bench's own folder, with gcc at -O2. Icarus 13 compiles it, but its run stops at once with
a segmentation fault, so Verilator is the model's simulator here.

Each non-ideal part of the model has a pytest with a known answer (tests/test_model.py): OTA1's
flat and curved gain against the charge balance, its time constant and its three slewing cases,
the clip, OTA2's gain and load, unit 3's weight and imbalance, the comparator's offset and
hysteresis as the flip levels of a slow ramp, and the noise's RMS. Each was checked to fail with
a factor of 2 or a swapped sign planted in the model.

## Benches on the model

The model bench (nuthatch/modelbench.py) runs the tester's trim search on the model and prints
sndr_db, the mean SNDR of seeds 1 to 8 at -3 dBFS and 999.5 Hz (bin 131 of 65536 samples after
4096 settling cycles, Hann window, band bins 39 to 446), the same with SAC disabled and their
difference sac_off_delta_db, step_cut_pct, peak_u1_fs and dr_db (the 8-seed mean SNDR at
-60 dBFS plus 60 dB). It also prints unit3_weight_pct, |unit 3 / (a1 a2) - 1| from the block
runs, and sweeps the tone from -60 to -6 dBFS in 3 dB steps with SAC on and off, each level the
mean of the same 8 seeds, printing the largest difference (sac_levels_delta_db) and SAC's own
largest shortfall (sac_levels_shortfall_db).

The trim bench (nuthatch/trimbench.py) adds a 2 % imbalance to unit 3 in either sign, runs the
search and an exhaustive sweep of all 32 words on 2^20-sample records (seed 1), and prints the
search's distance from the sweep's best, HD2 at the searched word and HD2 before trim (the bank's
half step taken out).

The agree bench (nuthatch/agreebench.py) runs the whole circuit on a -3 dBFS 3.9 kHz tone for
8 + 64 cycles beside the model on the input that the transistors sampled, without noise, and
compares the RMS first-integrator steps. That step depends on the SAC rule and a1 alone, so a
broken unit 3 barely moves it. Each side's second-integrator steps are therefore also checked
against the loop equations, with the debt replayed from that side's own bits, and the worse of
the two is the row agree_step2_loop_error. In the model a dead, doubled or sign-flipped unit 3
reads 3.6 to 10 % there against the row's 0.5 %, and the correct design about 0.06 %
(tests/test_agree.py).
