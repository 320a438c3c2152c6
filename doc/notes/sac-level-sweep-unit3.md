# SAC costs SNDR at middle levels

The model bench sweeps a tone from -60 to -6 dBFS in 3 dB steps with SAC on and off, each level
the mean of the same 8 seeds, and prints the largest difference (sac_levels_delta_db, row
model_sac_levels, at most 1 dB).

## Failure

At tt it reads 2.70 dB at -45 dBFS (`signoff sim signoff/nuthatch.toml model --corner tt
--samples 0`, 2026-12-24, model with the extracted second integrator's figures). The row at
-3 dBFS alone (model_sac_off) reads 0.63 dB and did not show it.

| Level | SAC on | SAC off |
|---|---|---|
| -51 dBFS | 30.42 dB | 28.42 dB |
| -48 dBFS | 28.89 dB | 30.70 dB |
| -45 dBFS | 30.66 dB | 33.36 dB |
| -42 dBFS | 32.66 dB | 35.33 dB |

## Cause

Unit 3's signed weight is 1.24 % below a1 a2 at tt (unit3_weight_pct), while units 1 and 2 are
within 0.1 % of 2 a1 a2. The debt that unit 3 subtracts is then not the debt that the first
integrator holds, and the rest reaches u2 unshaped by the first integrator. The trim cancels
only the even part. In the model at -45 dBFS over 16 seeds (tests/test_model.py, on the tt
figures of tests/cases/model_params_tt.txt) SAC reads 2.71 dB below SAC off, and with unit 3
set to a1 a2 it reads 0.18 dB above.

## SAC ahead of the conventional loop

Around -51 dBFS SAC reads better than SAC off, also with unit 3 set to a1 a2 (model, tt figures
of tests/cases/model_params_tt.txt, trim word 0, 2026-12-24):

| Level | SAC on, seeds 1 to 8 / 9 to 16 | SAC off, seeds 1 to 8 / 9 to 16 |
|---|---|---|
| -52 dBFS | 29.37 / 29.74 dB | 28.39 / 27.66 dB |
| -51 dBFS | 30.27 / 30.02 dB | 28.42 / 28.86 dB |
| -50 dBFS | 30.66 / 29.84 dB | 29.17 / 27.83 dB |

SAC off follows the ideal loop there (28.80 dB at -51 dBFS with the same noise and ideal
blocks, where SAC on and off give the same bits), so it is the conventional loop that falls
short, and SAC's bits, which the block errors move away from the conventional ones, avoid it.
With unit 3 set to a1 a2 the sweep's largest |SNDR with SAC - without| is therefore 1.85 dB at
-51 dBFS with SAC ahead, while SAC's largest shortfall is 0.20 dB (at -60 dBFS). The model bench
prints both: sac_levels_delta_db for the row and sac_levels_shortfall_db, SAC's own cost.

## Fix

Pending: unit 3's weight is matched to a1 a2 in the circuit, with the trim bank's load on its
top plate and the drawn wiring allowed for. The rows unit3_weight and unit3_weight_mismatch
(at most 0.4 % at every corner and over 8 mismatch samples) hold the block runs to it. The row
model_sac_levels takes the magnitude, so SAC's lead near -51 dBFS keeps it above 1 dB at tt
even with unit 3 matched.
