Design review
=============

The plan was reviewed before design work by reading it against the specification, with behavioural
loop calculations and no transistor simulation. A second reading of the plan added three cases
(C1 to C3), the review of the first cut's runs six more (F1 to F6), and drawing the second
integrator one (L1) and building the model one more (M1). The review of the built specification
added G1 to G12. Each row below gives the failing case, its severity, the fix or the reason for
none, and what covers it now. Figures of the present design are in the CI record that the
README names.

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
     - cmfb1 and cmfb2 benches, rows cmfb1_jump and cmfb2_jump beside cmfb1_settle and
       cmfb2_settle. The planted fault ota2_cmfb_crossed_complements (the PMOS halves of OTA2's
       refresh switches on each other's complement line) fails cmfb2_cm_offset. The loops'
       stability is G1's.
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
     - transfer_error row at tt. The cost of a whole-circuit cycle is in
       doc/forced-time-points.md and the CI runs' wall and CPU times in the README and
       doc/ci-history.md; the CI time is listed in signoff/pending (G12). `make tone` is recorded
       under runs/tone-tt-*.txt.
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
     - Row loop_step_error (dcmean.step_error_pct at most 0.5 % of full scale, every corner) and
       the same check on the start-up, power and overload benches. The planted fault
       unit3_enable_grounded fails power_loop_step_error, which runs at tt alone.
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
       wiring (doc/notes/trim-step-follows-mim-corner.md, trim-extracted-coupling.md). The
       bridge resets were changed again under G3.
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
     - The CI time and CPU total in the README, from a named run; G12 carries it on.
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
   * - G1
     - Neither common-mode loop's stability was shown: the CMFB benches looked at the common mode
       1 us after a step, and OTA1's load-mirror gate node was a pole near its crossover.
     - serious
     - The cmloop bench measures each OTA's common-mode loop with its SC CMFB as built and the
       real loads, held in phase 1, phase 2 and reset. OTA1 read 41.8 deg at tt; its CMFB mirror
       is now six 2 uA units and its refresh capacitors 9 x 9 um
       (doc/notes/ota1-cm-loop-margin.md).
     - Rows ota1_cm_pm and ota2_cm_pm, at least 60 deg at every corner; tests/test_cmloopbench.py.
   * - G2
     - OTA1's bench drove its CMFB control node through an E-source servo and loaded it with
       100 kOhm in place of the second integrator; the noise deck drove the same node.
     - serious
     - The ota1 and noise benches clock both integrators until both CMFBs settle by themselves,
       stop the clock and hold each phase, so that no node inside the IP is driven and OTA1 sees
       sc2's sampling network (benches/held.inc, doc/notes/ota1-bench-held-phase.md,
       noise-held-operating-point.md). The model's block runs take OTA1 from the same bench.
     - Rows ota1_pm, ota1_gain_swing, ota1_tail_margin, noise_inband and the model rows, rerun in
       the CI record; tests/test_heldloop.py and tests/test_noisebench.py.
   * - G3
     - The trim bridge did not reset within phase 1 at ss_cold (35.9 mV left on the old resets).
     - serious
     - lvt transmission gates on bridge1 and bridge2, a 4/0.15 lvt NMOS beside the standard PMOS
       on bridge3 (doc/notes/trim-bridge-reset-ss-cold.md); the comment and the leakage note
       corrected.
     - Row trim_bridge_reset (at most 1 mV at every corner, first cycle after a jump between the
       end codes); the crossing run runs/crossings-trimcharge-2026-12-24.txt; the planted fault
       sc2_bridge_reset_lvt refreshed for the new resets.
   * - G4
     - The model's non-ideal parts were untested, and the comparator-offset test passed for any
       offset.
     - serious
     - A test with a known answer for each part, tight enough for a factor of 2 or a swapped
       sign: OTA1's gain curve, settling and slew, the clip, OTA2's gain and load, unit 3, the
       comparator's offset and hysteresis on a slow ramp, and the noise's RMS and SNDR.
     - tests/test_model.py (doc/notes/model-typed-figures.md).
   * - G5
     - Agreement was blind to the second stage.
     - serious
     - The agree bench prints the RMS second-integrator step against the loop equations on the
       transistors' own bits.
     - Row agree_step2_loop_error (at most 0.5 %); tests/test_agree.py shows a dead, doubled and
       sign-flipped unit 3 failing it in the model and on a loop table.
   * - G6
     - Unit 3 was 1.24 % weak at tt, and SAC cost up to 3 dB of SNDR at middle levels.
     - serious
     - The DAC gate lines of sc2 run over both halves, so that their coupling to the top plates is
       common mode (doc/notes/unit3-gate-line-coupling.md). model_sac_levels still reads 1.49 to
       2.12 dB, SAC ahead near -51 dBFS and behind by up to 1.49 dB at -57 to -60 dBFS; in three
       recorded attempts only OTA1's finite gain moved it below 1 dB in the model
       (doc/notes/sac-level-sweep-unit3.md, runs/sac-levels-attempts-2026-12-25.txt).
     - Rows unit3_weight and unit3_weight_mismatch (met), model_sac_levels (unmet, in
       signoff/pending with its best figure); tests/test_blocks.py and tests/test_model.py.
   * - G7
     - Band edges were untested and the 2048-cycle band stopped at bin 13.
     - serious
     - Each edge goes to its nearest bin, never below bin 2, and the band used is returned and
       printed (doc/notes/spectrum-band-edges.md).
     - tests/test_spectrum.py (tones inside and outside each edge, a low tone kept out) and
       tests/test_post.py; the transistor tone restated with bins 2 to 14 in the README.
   * - G8
     - The model ran on ideal figures when one was missing, the settling time was typed in and
       OTA2's summing load left parts out.
     - minor
     - The loader needs every figure, settle_time comes from the clock generator's run at the
       corner and load2 from benches/sumload.sp on the block as built.
     - tests/test_model.py and tests/test_blocks.py, each with a figure removed.
   * - G9
     - The drawn sc2 and ota2 are less symmetric than their scripts said.
     - serious
     - Open: comes with the drawing of the remaining blocks. The README no longer calls the sides
       mirrors.
     - Open, listed in signoff/pending.
   * - G10
     - Documents stated figures without their runs.
     - minor
     - Every cited CI run's spec table is recorded under runs/ci-DATE-COMMIT.md, the README
       points to it and is under 300 lines, with the model, forced time points, schematic to
       extracted and CI history in doc/; the datasheet takes the crossings' worst figures and its
       pins are the README's.
     - This table, runs/ci-*.md.
   * - G11
     - Overload recovery was not shown.
     - serious
     - benches/overload.sp: 1.5 of full scale for 16 cycles, then half scale.
     - Rows overload_recovery (at most 32 cycles) and decisions_overload at every corner;
       tests/test_loopcheck_recovery.py and tests/test_post.py.
   * - G12
     - CI could not land on a 2-core machine.
     - serious
     - Block benches cut (trimcharge one transient, cmfb2's trial step, the comparator search and
       the clock generator's step), the block runs of the command benches shortened, the
       unit3_enable_grounded fault moved to a one-corner row, and the overload deck kept short.
     - The README's CI table with a run pinned to 2 cores; the pending row ci-cpu.
