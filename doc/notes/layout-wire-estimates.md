# layout: wire estimates refused by LVS

The first LVS run of sc2 stopped on ideal elements, `XTRIMP/cwbridge1` and 27 more. These are
the estimated wire capacitors of sc2.spice and trimbank.spice, which the layout cannot draw.
They are now removed, as they were from ota2.spice when ota2 was drawn. The extracted netlist
carries the drawn wiring. Note that a configuration that still simulates sc2 as a schematic
(signoff/nuthatch.toml without a layout key for sc2) now sees no wiring on these nets.
