# OTA1 gain below 75 dB with fast PMOS, hot, at 1.62 V

The crossing runs of 2026-12-23 (runs/crossings-2026-12-23.txt, ota1 bench, schematic) read
68.6 dB of least gain over ±0.41 V at fs_hot (fs, 85 C, 1.62 V, low R and C) and 72.3 dB at
ff_hot_low (ff, 85 C, 1.62 V, low R and C), against the 75 dB of ota1_gain_swing. The other six
crossings read 76.3 to 79.3 dB, and the CI corners 77.9 to 81.0 dB.

Two things stack up. The first-stage loads (26/4 lvt PMOS) see only the second stage's Vsg
across them. In the kit's fs section the lvt PMOS threshold drops by 0.155 V, so at 85 C Vsg6 is
0.383 V against a load Vdsat of 0.229 V, and the load's gds (7.9e-7) is nearly three times the
input pair's. The mid-swing gain is then 75.07 dB. At the top of the swing the output sits at
1.31 V, which leaves 0.31 V across xm6 at 1.62 V. Its gds rises from 0.75e-6 to 3.4e-6 there and
takes another 6.5 dB. At 1.98 V (ff_hot) the second effect is gone, which is why CI never saw it.

We tried three ways to mend it, each run with the ota1 bench at fs_hot and ff_hot_low first:

| Change | fs_hot gain | Other result |
|---|---|---|
| Loads 52/8 (same W/L, half the gds) | 71.7 dB | ff_hot_low 74.9 dB |
| Loads 52/4, 39/3, 52/6 or 39/6 at W/L 13, with xm6 75/2.5 | 71.0 to 72.6 dB | |
| Loads 52/8 and xm6 80/4 (same W/L, half the gds) | 73.7 dB | phase margin 49.7 deg at fs_hot |
| Loads 104/8, CMFB diode 32/8, xm6 75/2.5, nulling resistor 13 um long (now 12) | 75.6 dB | gain met at all 11 corners, but cmfb1 at ss_cold read a 85.8 mV jump and 47 mV of settling error |

The last one meets the gain everywhere (75.6 to 84.0 dB), and its phase margin at tt, ss_cold,
ff_hot, fs_hot, ff_hot_low and ss_lowrc_cold is at most 0.1 deg below the present design's.
Its loads, though, put eight times the gate area on pcm, the node that the common-mode loop
drives through the CMFB diode, and the loop becomes too slow to settle in 1 us. Long loads with
a low Vdsat are what the gain needs, and with the loads steered by the CMFB that area always
lands on pcm. A real fix splits each load into a fixed source on its own bias and a smaller
steered part, or moves the CMFB to another node, and needs the noise, CMFB and whole-circuit
benches rerun at every corner. Until then the row is unmet at these two crossings, with 68.6 dB
as its worst figure.
