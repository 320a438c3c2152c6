# ota2: wire estimates far below the drawn wiring

The schematic carried 2 fF on each folding node, 3 fF on each summing node and 5 fF on each
output. signoff's LVS refuses a schematic with ideal elements, so these estimates were removed
from circuits/ota2.spice once the cell was drawn. Extraction of the drawn ota2 (capacitance only)
finds about 44 fF on foldp and foldn, 32 to 33 fF on outp and outn and 71 fF on cmc, 634 fF of
wiring in all. The folding nodes take a bus in four channels and a track the height of the cell.

In the first drawing foldp and foldn ran on neighbouring buses (14 fF between them), and outn
had neighbours that outp lacked (6 fF to sap against 2 fF). The buses were reordered so that
vdd or vss separates the folding nodes (4 fF left between them) and each output has quiet
neighbours, and CCP and CCN were moved beside the output buses.

The ota2 bench at tt (`signoff sim`, extracted ota2 with sc2 as schematic) gives 77.99 deg
after the reordering, against 76.88 deg before it and 81.61 deg on the schematic with its
estimates (81.85 deg without them). The phase 1 crossover fell from 29 to 19 MHz. ss_cold reads
86.18 deg and ff_hot 76.78 deg, well above the 60 deg row, so the wiring was left as drawn.
