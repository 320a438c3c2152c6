# layout: buses of two blocks shorted in a shared field

The first LVS run after the MIM spacing fix found topp and topn merged with vcm, and restb
merged with vdd. At first the P trim bank and the main block shared the field of tracks between
them. The P bank's buses enter that field from the left and stop at their own track, and the
main block's buses enter from the right. Where a bus of each block lay at the same height and
the P net's track was right of the main net's track, the two metal3 buses overlapped. For
example, the P bank's vcm bus met the main block's topp bus.

Each block now has a field on either side for itself alone, so every bus in a field comes
from the same side, and the buses of one block never share a height. Nets that two blocks use
go down their tracks to the joining channel under the blocks. This includes topp and topn,
which reach the trim banks' top plates there.

Later, topp and topn were moved off the joining channel to a strap between two channels of the
main array, because their coupling to rest and drive there unbalanced unit 3
(trim-extracted-coupling.md).
