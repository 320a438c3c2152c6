# ota2: wire estimates far below the drawn wiring

The schematic carried 2 fF on each folding node, 3 fF on each summing node and 5 fF on each
output. signoff's LVS refuses a schematic with ideal elements, so these estimates were removed
from circuits/ota2.spice once the cell was drawn. Extraction of the drawn ota2 (signoff run
signoff/integ2.toml, capacitance only) finds about 43 fF on foldp and foldn, about 33 fF on
outp and outn and 72 fF on cmc, 627 fF of wiring in all. The folding nodes take a bus in four
channels and a track the height of the cell. The phase margin at tt fell from 81.6 deg on the
schematic with the estimates to 76.9 deg extracted, with the phase 1 crossover falling from 29
to 19 MHz, and the least margin over the three corners is 75.6 deg at ff_hot. This stays well
above the 60 deg row, so the wiring was left as drawn.
