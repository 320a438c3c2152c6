# trimbank: trim step followed the MIM corner

The trim bank adds an even charge of (m + 1/2) steps to unit 3 of the second integrator's DAC,
on the P side for a positive code and on the N side for a negative one. A step is far below
one Cu, so the trim capacitors reach the top plate through a capacitive bridge that is reset
to vcm in phase 1.

## Failure

In the first cut the series bridge capacitor and the trim capacitors were 2 x 2 um MIMs and the
shunt was 15.35 x 15.35 um. The step moved with the capacitor corner, and at ff_hot the range
fell short of ±3.9 %:

| Corner | Step, least | Step, largest | Run |
|---|---|---|---|
| tt | 0.246 % | 0.257 % | CI run of 2026-12-23, schematic |
| ss_cold | 0.277 % | 0.279 % | CI run of 2026-12-23, schematic |
| ff_hot | 0.222 % | 0.224 % | CI run of 2026-12-23, schematic |

At ff_hot 15.5 steps reach only about ±3.45 %. At tt the end codes gave -3.890 % and +3.870 %
(`signoff sim signoff/nuthatch.toml trimcharge --corner tt --samples 0`, schematic), so even
the typical corner was just under the range.

## Cause

The kit's MIM model gives C = ca (w + dw)(l + dw). The area term ca moves every MIM by the same
factor and drops out of any ratio, but dw is 0.15 um nominal, 0.245 um with high C and
0.055 um with low C. A fixed offset is a larger share of a small plate, so a 2 x 2 um capacitor
moves about ±9 % with the corner, the 5 x 5 um Cu about ±3.7 % and the 15.35 um shunt about
±1.2 %. The step goes as Ct x CB / C(bridge) / Cu, with the two small capacitors on top, so it
moved by about ±11 %. Any capacitor smaller than Cu has this problem, and only a bank built
from the very same Cu keeps the ratio set by counts.

## Fix

Every capacitor in the bank is now the 5 x 5 um Cu of sc2. One bridge level would need about
340 Cu a side to reach a 0.28 % step, two levels about 36, and three levels 25. A fourth level
would save two more units at the cost of another reset switch and floating net, so we use
three. Each level has 1 Cu in series toward the top plate and shunts to vss:

| Net | Capacitors on it | Total |
|---|---|---|
| bridge1 | CB1 from top, 2 shunts, CB2 | 4 Cu |
| bridge2 | CB2, 3 shunts, CB3 | 5 Cu |
| bridge3 | CB3, 1 shunt, the half-step unit, 1 + 2 + 4 + 8 bit units | 18 Cu |

A charge q on bridge3 reaches the top plate as q/338, since 18 x (5 - 1/18) x (4 - 1/4.94) = 338.
A magnitude bit moves 1 Cu from vrefn to vrefp (0.8 V), and the bench divides by unit 3's
differential charge (2 x Cu x 0.4 V), so a step is 1/338 = 0.296 %. The wire estimates (about
1 fF for each Cu that a net reaches) bring it to about 0.277 %. The half step is one Cu swung
from vcm to vrefp, half the bits' swing. Every bit sits on bridge3, so the binary weights are
exact by count, and only the wiring on the bridge nets (which does not follow the MIM corner)
moves the step with the corner. With twice the estimated wiring 15.5 steps still reach 4.0 %,
and with no wiring at all a step stays under 0.31 %. Each of the three bridge nets has its own
transmission gate to vcm on p1.

The bank now holds 25 Cu a side, all of which go into sc2's common-centroid array. CB1 puts
about 0.74 Cu on each top plate. OTA2's phase margin at tt reads 81.6 deg, unchanged.

## Results

Schematic, `signoff sim signoff/nuthatch.toml trimcharge --corner C --samples 0`:

| Corner | Step, least | Step, largest | Code -15.5 | Code +15.5 | Smaller range | Imbalance |
|---|---|---|---|---|---|---|
| tt | 0.2760 % | 0.2790 % | -4.312 % | +4.292 % | 4.292 % | -0.011 % |
| ss_cold | 0.2783 % | 0.2811 % | -4.357 % | +4.320 % | 4.320 % | -0.018 % |
| ff_hot | 0.2739 % | 0.2759 % | -4.265 % | +4.248 % | 4.248 % | -0.008 % |

The step now spreads by 2.6 % over the corners, against 26 % before. Over the 8 fixed-seed
mismatch samples at tt (`--corner tt --samples 8`, schematic) the imbalance magnitude reads
0.010 % to 0.015 % (sigma 0.0017 %), the steps 0.273 % to 0.281 % and the smaller range 4.284 %
to 4.304 %. The rows trim_range (the smaller range, at least 3.9 % at every corner) and
dac3_imbalance_mismatch (at most 1.95 %, half that range, over the 8 samples) hold the bank to
this.

The whole circuit still converts with the new bank. dcmean at tt (schematic) reads a mean error
of 0 and a step error of 0.0101 % of full scale (`signoff sim signoff/nuthatch.toml dcmean
--corner tt --samples 0`).

## Later

Once sc2 was drawn, the extracted wiring on the bridge nets brought the step below the range,
and the levels became 3, 6 and 18 Cu (still 25 Cu a side), sized for the drawn wiring. With no
wiring at all the step is then 0.330 %, so the bank is now judged only extracted
(trim-extracted-coupling.md).
