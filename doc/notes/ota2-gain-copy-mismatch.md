# ota2: the gain copy lost its gain under mismatch

The model's block runs read OTA2's DC gain from the ota2 testbench in every mismatch sample,
and four of eight samples at tt read 20 to 33 dB where the nominal run reads 68 dB. The
testbench measures the gain on a second instance in unity feedback, and its CMFB node was
held at the level that the bisection had found for the loop instance. Each instance draws its
own mismatch, so the level that centres one leaves the other's output common mode far enough
off to put its cascodes in triode. The gain copy now gets its own bisection on its own common
mode before the sweep. Over the same eight samples the gain then reads 63.4 to 69.3 dB, and the
nominal figures are unchanged (68.32 dB, least 67.57 dB over the swing, run of 2026-12-24 at tt).
The ota2_gain_swing row runs without mismatch, so no CI figure was wrong, but the model would
have taken the false gain.
