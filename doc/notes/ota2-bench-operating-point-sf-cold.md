# ota2 bench finds no operating point in phase 2 at sf_cold

At the sf_cold crossing (sf, -40 C, 1.62 V, low R and C) the ota2 bench printed no figures on
2026-12-23. In the phase 2 network its bisection for cmc ended with the outputs at 1.55 V
(cm_pm2_mv = 650), and the loop gain then never crossed 0 dB.

In phase 2 the outputs have no DC path except through the OTA, so the output common mode follows
the held cmc with the OTA's full common-mode gain. At sf_cold that gain is steepest: a sweep of
cmc from 0.650 V to 0.651 V moved the outputs from 1.42 V to 0.66 V. Within that millivolt the
operating point depends on the path that the solver takes. After one step that needed source
stepping, the bisection stayed on a solution near 1.55 V while a fresh start at the same cmc gave
1.22 V, so it closed in on the wrong edge. This is the bench's hold, not the circuit.

A copy of the deck with cmc held by a servo to the CMFB's own steady state,
cmc = vbn - vcm + (outp + outn)/2 (open above 1 kHz through the same 1 GH), gave the same
figures as the bench at tt (81.61 deg) and at sf_cold 79.3 deg (phase 1 80.3, phase 2 89.3,
reset 79.3), with the outputs within 1 mV of vcm. The bench's own gain copy read 61.99 dB at
sf_cold, and the clocked cmfb2 bench at sf_cold read a 97.5 mV jump and 0.0035 mV of settling
error, so the block works there. The bench's hold is to be replaced by such a servo so that the
figure comes from the bench itself.

On 2026-12-24, with ota2 and sc2 extracted, four-Cu refresh capacitors and the larger
comparator, the bench found its operating point at sf_cold and read 85.0 deg
(`signoff sim crossings/crossings.toml ota2`, runs/crossings-2026-12-24.txt). The hold is
unchanged, so the same failure can come back with another load.
