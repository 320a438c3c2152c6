# Noise bench stopped by its own operating-point guard in a mismatch sample

## Failure

In the CI service's run of commit 0584b94 (2026-12-25) the model bench gave no value at tt
mismatch sample 7, so model_sndr_mismatch and unit3_weight_mismatch failed as errors. Its noise
block run had stopped with "OTA1 operating point is off: common mode 0.9044 V, difference
0.0101 V".

## Cause

nuthatch/noisebench.py checked the held point with a 10 mV window on OTA1's output difference.
That difference is what the nine clocked cycles before the hold integrated, with the input at
vcm and the DAC alternating: OTA1's offset and the switches' charge, summed over the cycles. A
mismatch sample reaches 10 mV without anything being wrong, while the guard is meant to catch a
latched or railed OTA1, whose outputs sit hundreds of mV from vcm.

## Fix

The window is 0.1 V (DIFF_WINDOW, with the common-mode window of 50 mV kept), in check_point.
In the modulator u1 swings 0.6 V differential, over which OTA1's noise barely moves.
tests/test_noisebench.py passes ±10.1 mV and ±90 mV and fails ±0.2 V, a common mode 60 mV off in
either direction, a railed point and a missing quantity. The CI run of 39a8d20 read the model
bench in all eight samples.
