# From schematic to extracted

ota2 and sc2 are drawn, and every bench that holds them simulates their extracted netlists
(capacitance only). This is what moved when the layouts came in, and what was changed for it.
The schematic figures are from `signoff sim` on 2026-12-24 before the layout keys went in, and
the extracted ones from the same benches just after. The unit 3 row is from the model bench's
block runs (unitcharge deck) on commit 6c5d3fd, schematic and extracted side by side. The rows'
present figures are in the CI record that the README names.

| Figure | Schematic | Extracted | Change made |
|---|---|---|---|
| OTA2 phase margin, least of tt, ss_cold, ff_hot | 81.6 deg | 85.4 deg | none |
| Trim step, least to largest, tt | 0.276 to 0.279 % | 0.200 to 0.610 % | P bank mirrored, bridge and top routing moved, levels 3, 6 and 18 Cu |
| Trim range, smaller end, ff_hot | 4.25 % | 3.79 % | as above |
| Unit 3 imbalance at mid code, tt | -0.011 % | 0.204 % | top plates moved off the rest and drive lines |
| OTA2 output common mode from vcm, tt / ss_cold / ff_hot | 3.2 / 1.0 / 5.9 mV | 12.0 / 8.2 / 16.8 mV | refresh capacitors 1 to 4 Cu |
| cmfb2 bench's jump from a 1 V step, tt / ss_cold / ff_hot | 97.6 / 107.8 / 92.4 mV | 76.6 / 86.9 / 70.9 mV | the step is scaled to 100 mV at each corner |
| Unit 3's signed weight against a1 a2, tt | +0.04 % | -1.24 % | DAC gate lines drawn over both halves, so that their coupling to the top plates is common mode (doc/notes/unit3-gate-line-coupling.md) |
| Second integrator's step error in dcmean, tt | 0.005 % FS | 0.073 % FS | none |

The notes under doc/notes/ hold each failure with its cause and fix.
