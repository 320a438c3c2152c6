# OTA1 common-mode loop at 42 deg

The first run of the cmloop bench (`signoff sim signoff/nuthatch.toml cmloop --corner tt
--samples 0`, 2026-12-24, OTA1 and sc1 schematic, sc2 and OTA2 extracted) read OTA1's
common-mode margin as 49.3 deg in phase 1, 45.3 deg in phase 2 and 41.8 deg in reset, with the
crossover at 2.5 to 2.7 MHz. OTA2's loop read 86.8 deg. An ac run of the old servo-held bench
with the same probe gave 50.0, 44.4 and 42.5 deg, so the held-phase measurement agrees with it.

The loop runs from ctrl through the inverting mirror (xmcm into the diode xmcd) to pcm, which
carries the gates of both loads, 208 um2 of gate beside the diode's 32 um2. At 2 uA the diode's
conductance put that pole near 3 MHz, just above the crossover. The loop is at its fastest in
phase 2, when the refresh capacitors sit beside the sense capacitors and add to the sensed
common mode.

We tried, in ac runs of the same probe at tt and then ff_hot (scratch decks, 2026-12-24):

| Change | Margin, least to most of the four configurations |
|---|---|
| 15 x 15 um MIM from ctrl to vss | 57.7 to 66.0 deg |
| 22 x 22 um MIM from ctrl to vss | 66.4 to 73.2 deg, crossover 0.75 MHz |
| mirror of 2 units of 2 uA | 58.1 to 66.8 deg |
| 2 units and a 10 x 10 um MIM on ctrl | 64.9 to 73.0 deg |
| 3 units | 67.0 to 75.3 deg |
| 4 units | 72.4 to 79.8 deg; 59.7 deg at ff_hot |
| 6 units, refresh capacitors 8 x 8 um | 67.6 deg at ff_hot |
| 6 units, refresh capacitors 9 x 9 um | 66.0 deg at ff_hot |

Every capacitance added on ctrl slows the refresh: each refresh moves the common-mode error by
Cr over the whole capacitance on ctrl. With 4 units and the 5 x 5 um refresh capacitors the
clocked run's output common mode still moved 14 mV from cycle 6 to cycle 8, where the bench
allows 5 mV. So the refresh capacitors grew with the mirror.

OTA1 now has a mirror of six 2 uA units, which raises the pcm pole about fourfold and lowers the
loop's gain through the larger gate on ctrl, and 9 x 9 um refresh capacitors, which keep each
refresh at about a quarter of the error. The cmloop bench reads 73.6, 83.4 and 65.6 deg at tt,
ss_cold and ff_hot, the clocked common mode moves under 1 mV over the last two cycles, and the
differential margin moved from 86.0 to 84.7 deg at tt. The mirror draws 10 uA more from vdd.
Splitting each load into a fixed source and a smaller steered part would take area off pcm
instead, but changes the first stage's gain at the corners where it is tightest
(doc/notes/ota1-gain-fast-pmos-low-supply.md), so it was left for a later change.
