# CI history

Whole CI runs (`bash .ci/run` on a clean clone, 8 cores unless the core column says otherwise),
with their wall and CPU time. Runs from the CI records under runs/ (runs/ci-DATE-COMMIT.md) hold
signoff's spec table as well. For the five earlier runs only the times and verdicts were noted;
their spec tables were not recorded, and the figures that the documents quote no longer come from
them.

| Commit | Date | Cores | Wall time | CPU (user and system) | Verdicts | Record |
|---|---|---|---|---|---|---|
| 08ae695 | 2026-12-24 | 8 | 28 min 56 s | 212 min | both SIGNOFF PASS | times only |
| 595ec2c | 2026-12-24 | 8 | 36 min 2 s | 264 min | both SIGNOFF PASS | times only |
| 65010a8 | 2026-12-24 | 8 | 50 min 29 s | 356 min | both SIGNOFF PASS | times only |
| b915ae4 | 2026-12-24 | 8 | 51 min 39 s | 371 min | both SIGNOFF PASS | times only |
| e7c64fc | 2026-12-24 | 8 | 40 min 6 s | 275 min | both SIGNOFF PASS | times only |
| 0584b94 | 2026-12-25 | not stated | 115 min 15 s | not stated | exit 2: nuthatch SIGNOFF FAIL (model bench stopped by the noise bench's held-point guard in mismatch sample 7, three wrong decisions in dcmean's sample 4, model_sac_levels), integ2 SIGNOFF PASS | the CI service's printout only |
| c28c166 | 2026-12-25 | 6 (taskset -c 2-7, beside the 2-core run and a tone run) | stopped after 49 min | not read | dcmean's ss_cold run gave one wrong decision (a solver flip in the start-up) | stopped by hand |
| c28c166 | 2026-12-25 | 2 (taskset -c 0,1) | stopped after 49 min, inside dcmean | not read | its tt and ss_cold dcmean runs took 24 and 29 min; ss_cold gave the same wrong decision | stopped by hand |
| 39a8d20 | 2026-12-25 | 8 | 109 min 7 s | 737 min | exit 2: nuthatch SIGNOFF FAIL (four solver flips at the strobe fall, the start-up run at ff_hot over its time-out, model_sac_levels), integ2 SIGNOFF PASS | runs/ci-2026-12-25-39a8d20.md |

08ae695 and 595ec2c hold the same design; 65010a8 added the model, trim and agree benches and two
planted faults; b915ae4 forced fewer time points in the whole-circuit decks and ran the command
benches' block decks one at a time; e7c64fc changed only documents. The same work took 371 and
275 CPU minutes in the runs of b915ae4 and e7c64fc, so totals of runs made at different hours on
this machine compare to no better than a quarter.

The 2-core run of c28c166 was started beside a 6-core run of the same commit and stopped with it
when the 6-core run's dcmean at ss_cold showed a solver flip. At the cost a whole-circuit cycle
had that day (about 8.7 s of CPU with every core busy, runs/cycle-cost-2026-12-25.txt) the
locked rows' whole-circuit runs alone need several hours of CPU, so a 2-core CI run would take
well over CI's two hours; it has not been completed.
