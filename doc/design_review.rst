Design review
=============

The plan was reviewed before design work by reading it against the specification, with behavioural
loop calculations and no transistor simulation. A second reading of the plan added three cases
(C1 to C3), the review of the first cut's runs six more (F1 to F6), and drawing the second
integrator one (L1) and building the model one more (M1). Each row below gives the failing case,
its severity, the fix or the reason for none,
and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With SAC the first integrator holds the debt a1 e. At 60 dB of OTA1 gain it leaks 2.5e-4 of it
       a cycle while unit 3 subtracts it in full, which raised HD3 from -72.2 to -70.9 dBc in the loop
       model and failed the SAC-off row on half of the seeds.
     - serious
     - OTA1 at least 75 dB over ±0.41 V single-ended at every corner, 80 dB aimed.
     - ota1 bench prints gain_min_db over the swing, row ota1_gain_swing at every corner. The model
       bench takes OTA1's gain curve from its own ota1 block run, and rows model_sndr and
       model_sac_off hold the result. The planted fault sc1_sampling_cap_typo shows how sharply
       the SAC-off row answers a debt that unit 3 does not cancel.
   * - R2
     - One record's SNDR scatters by 0.4 to 0.7 dB once noise is present, so a correct design missed
       the 1 dB SAC-off row on 7 of 40 seeds.
     - serious
     - sndr_db and sac_off_delta_db are means over 8 fixed seeds, the same seeds on and off.
     - Model bench (nuthatch/modelbench.py), rows model_sndr, model_sndr_mismatch and model_sac_off.
       The pytest that two sets of 8 seeds agree within 0.2 dB is a listed miss: on the ideal loop
       with 27 uV of input noise they read 69.95 and 69.60 dB (tests/test_model.py).
   * - R3
     - One 0.25 % trim step moves HD2 by the equivalent of -97 dBc, below the floor of a 65536-sample
       record, so searches ended 2 to 4 steps from the sweep's best.
     - serious
     - Trim search and sweep on 2^20-sample records.
     - Trim bench (nuthatch/trimbench.py), rows trim_code_error and trim_hd2 at every corner; the
       search's own tests in tests/test_trim.py.
   * - R4
     - A CMFB step applied through the next stage's off switches or a small load moves the output
       common mode by 7 to 14 mV, not 100 mV, so the settling error reads near zero whatever the CMFB
       does.
     - serious
     - The step is coupled into both outputs through equal bench capacitors with the real load
       attached, the jump is printed and held to 100 mV ± 10 %, and the error is taken against an
       identical run without the step.
     - cmfb1 and cmfb2 benches, rows cmfb1_jump and cmfb2_jump. The planted fault
       ota2_cmfb_refresh_phase (OTA2's refresh switches on phase 2) fails cmfb2_settle at ss_cold
       (2.37 mV, schematic, by hand and in the fault's own copy on 2026-12-23).
   * - R5
     - In phase 1 OTA2's feedback factor rises from 0.67 to 0.94 while its load falls, so 60 deg in
       phase 2 can be 26 to 51 deg in phase 1, and reset was not measured.
     - serious
     - The ota1 and ota2 benches break the loop with the networks of phase 1, phase 2 and reset and
       print the least margin.
     - ota1_pm and ota2_pm at every corner, and integ2_pm on the extracted second integrator. The
       crossing of ss transistors with low R and C gave 84.5 deg (cold) and 85.3 deg (hot) for OTA2
       (runs/crossings-2026-12-23.txt).
   * - R6
     - Referred through Cs1/Ci1, OTA1's in-band noise read 5.3 times high, and its sampled wideband
       noise and the second stage's kT/C were left out.
     - serious
     - OTA1's .noise is referred at its own input with a gain of 1, its closed-loop output noise is
       folded into the band, and the kT/C of Cs1, Cs2 and the second-stage DAC units is added with its
       own transfer.
     - noise bench, row noise_inband; tests/test_noise.py checks each term on a case with a known
       answer.
   * - R7
     - A standard PMOS pair at 0.9 V has a threshold near 1.1 V at ss and -40 C, and even an lvt pair
       leaves its tail about 0.02 V at 1.62 V.
     - serious
     - OTA1 uses an NMOS lvt pair with its inputs at vcm. In-band flicker of an lvt NMOS pair of this
       area is close to that of a PMOS one in this kit, so the PMOS option buys no noise.
     - ota1 bench prints tail_margin_mv, row ota1_tail_margin at every corner; dc_mean_error and
       ota1_pm at ss_cold.
   * - R8
     - About 350 BSIM4 devices and 35 switching events a cycle make a 4096-cycle transistor spectrum
       take over an hour, past the CI aim and the bench time limit.
     - serious
     - The typical-corner row is a DC transfer over four levels, the spectrum is `make tone` and
       recorded, and the cycle rate is measured on dcmean first.
     - transfer_error row at tt. A whole-circuit cycle took about 2.9 s of CPU at tt with the
       second integrator extracted, and a fifth less since the forced time points were thinned
       (runs/pacing-cost-2026-12-24.txt). Four CI runs of 2026-12-24 on 8 cores took 29 to 52
       minutes and 212 to 371 minutes of CPU, the last two with the model, trim and agree
       benches; all are in the README, and the CI time is listed in signoff/pending. A
       2048-cycle `make tone` finished in 1.7 hours (runs/tone-tt-2026-12-24-2048.txt).
   * - R9
     - The SAC rule cuts the RMS first-integrator step by 48 % at -3 dBFS against the 50 % stretch
       row.
     - minor
     - None. It is expected to print unmet, and stretch rows gate nothing.
     - Model bench prints step_cut_pct (48.1 % at every corner), stretch row sac_step_cut, listed
       in signoff/pending. The agree bench prints the same cut from the transistors.
   * - R10
     - The first integrator peaks at 0.94 of full scale at -3 dBFS and at ±0.40 V single-ended at 0.85
       of full scale.
     - minor
     - Budgets corrected, still inside ±0.45 V.
     - ota1 gain over ±0.41 V; the run and tone benches print u1_peak_fs, and the model bench
       prints peak_u1_fs (0.95 of full scale at -3 dBFS).
   * - R11
     - The kit's sf section holds fast NMOS and slow PMOS.
     - minor
     - Crossings read sf and fs by their content.
     - The crossings of 2026-12-23 read parameters_fet_sf.spice and parameters_fet_fs.spice
       (runs/crossings-2026-12-23.txt). OTA1's gain over its swing is unmet at fs_hot and ff_hot_low
       and is listed in signoff/pending.
   * - C1
     - With en3 stuck low between the logic and sc2, the loop from u1 = 0, u2 = 0.006, e = 0 at
       x = 0.5 repeats +-+-+++++++-, whose mean is exactly 0.5, and x = 0.25 and 0.85 stay within
       0.03. The dcmean, transfer and agree rows all pass while (1 - z^-1) e stays at the input,
       about 46 dB of SNDR.
     - serious
     - The whole-circuit benches replay the debt from the bitstream and compare each integrator's
       step with the loop equations.
     - Row loop_step_error (dcmean.step_error_pct at most 0.5 % of full scale, every corner), and the
       planted fault unit3_enable_grounded, which fails it in the CI run of 2026-12-23.
   * - C2
     - A trim that follows sgn3 only changes unit 3's gain and leaves the even error, and a one-sided
       trim capacitor of 0.25 % Cu gives only half the differential step. Both pass search and sweep
       at 2 % imbalance, and the HD2 limit cannot see them.
     - serious
     - The trim drive ignores sgn3 (stated in sc2 and the README). The trimcharge bench measures unit
       3's even charge, half the sum at both signs of e, at all 32 codes.
     - Rows trim_step_min and trim_step_max (0.19 % to 0.31 %) on transistors at every corner. The
       model takes unit 3's charge at both signs of e from its unitcharge block run, and the trim
       bench's rows hold the search.
   * - C3
     - At ss_cold, OTA1 with 80 dB at balance but 50 dB at ±0.37 V gives an input-referred error of
       0.003 of full scale at the -3 dBFS peak, far above the -74 dBc budget, while a model with one
       gain passes.
     - serious
     - OTA1's DC gain is measured over ±0.41 V at every corner, and the model is to take that curve.
     - Row ota1_gain_swing at every corner. The model takes OTA1's gain at 13 points over ±0.6 V
       single-ended from its ota1 block run, and its charge balance integrates 1/A over the output
       (model/nuthatch_model.sv).
   * - F1
     - The bit disagreed with the sign of u2 beyond 10 mV in 2 to 10 % of the cycles of every
       whole-circuit run of the first cut, and no row saw it.
     - serious
     - The solver stepped over the StrongARM's regeneration and let latches flip in steps that
       spanned clock edges. Forced time points in windows that follow the clock phases
       (benches/chip.inc, doc/notes/comparator-regeneration-step.md). One wrong decision that
       remained in a mismatch sample was a real offset of about 11 mV, and the comparator's pair
       and latch were doubled (doc/notes/comparator-offset-whole-circuit.md).
     - wrong_decisions on every whole-circuit bench, rows decisions_dcmean,
       decisions_dcmean_mismatch, decisions_transfer, decisions_startup and decisions_power, none
       allowed; tests/test_bitstream.py checks the count on known cases.
   * - F2
     - The trim step followed the MIM corner and the range at ff_hot was ±3.46 %.
     - serious
     - Every capacitor of the bank is the Cu unit behind a three-level bridge, sized for the drawn
       wiring, and the bridge resets are standard-threshold PMOS
       (doc/notes/trim-step-follows-mim-corner.md, trim-extracted-coupling.md).
     - Row trim_range (the smaller end, at least 3.9 %) beside trim_step_min and trim_step_max,
       on the extracted sc2 at every corner; dac3_imbalance_mismatch over 8 samples.
   * - F3
     - The step error over the mismatch samples read up to 1.83 %, and one sample held a single
       large error.
     - serious
     - With F1 mended the single error is gone. The measurement fits a constant offset of either
       integrator and prints it apart from the loop error.
     - Row loop_step_error_mismatch over 8 samples; tests/test_loopcheck.py checks the split on a
       case with a known offset.
   * - F4
     - The stretch rows model_dr, sac_step_cut and trim_hd2_untrimmed were not listed.
     - minor
     - Listed under keys with no colon until their benches exist.
     - The model bench prints dr_db and step_cut_pct and the trim bench hd2_untrimmed_dbc.
   * - F5
     - CI took 37 minutes on 8 cores and the transfer bench started last.
     - serious
     - KLU, a shorter start-up run and a shorter comparator search. The locked row order starts
       the dcmean runs first, and the transfer bench runs its four levels side by side.
     - The CI time and CPU total in the README, from a named run.
   * - F6
     - No transistor spectrum existed.
     - serious
     - A 2048-cycle record on an odd bin, `make tone`.
     - runs/tone-tt-2026-12-24-2048.txt and its spectrum plot.
   * - L1
     - The drawn second integrator moved three figures: the trim bank's steps and range, OTA2's
       output common mode and the cmfb2 bench's jump.
     - serious
     - Mirrored trim banks with their bridge and top nets rerouted and the levels resized,
       four-Cu refresh capacitors in OTA2's CMFB, and a cmfb2 step scaled to 100 mV at each
       corner.
     - Rows trim_*, cmfb2_cm_offset, cmfb2_jump and integ2_pm on the extracted cells; the planted
       faults ota2_cmfb_crossed_complements, ota2_cap_via_missing and sc2_bridge_reset_lvt.
   * - M1
     - The ota2 testbench measured OTA2's gain on a second instance whose CMFB level was the first
       instance's. Under mismatch the two differ, and four of eight samples read 20 to 33 dB, which
       the model would have taken.
     - serious
     - The gain copy gets its own CMFB bisection (doc/notes/ota2-gain-copy-mismatch.md).
     - Row model_sndr_mismatch, whose block runs read 63.4 to 69.3 dB over the 8 samples.
