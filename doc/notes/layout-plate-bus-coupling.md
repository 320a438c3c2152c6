# layout: plate buses coupling onto the capacitors

The first extraction of sc2 that passed LVS gave 83 fF between sump and outp and 15 fF between
topp and dac12p. Each unit of the kit's MIM brings 2.6 fF of its own between its plates, which
every unit has, so it leaves the ratios alone. The rest came from the buses. A channel under a
row of Ci2 units ran the sump bus next to outp, and a middle row ran topp next to samp and dac12p.
Their coupling was added to Ci2, Cs2 or the DAC units alone, about 4 % on Ci2 and 9 % on the
units 1 and 2.

Each array channel now puts the bottom-plate buses at one end and the top-plate buses at the
other, with a vss bus between them that runs the whole width of the block. The switch channel
and the side fields keep a quiet net (vss, vcm, vrefp or vrefn) between the buses and tracks of
a capacitor's two plates. The trim bank does the same between bridge3 and the plates and between
the bridge levels. After the change, routing adds about 8 fF to sump-outp, 1.5 fF to topp-samp
and 1 fF to topp-dac12p.
