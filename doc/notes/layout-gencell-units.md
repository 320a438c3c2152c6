# layout: generated devices lost their instance names

The first run of layout/ota2.tcl set `units microns` before calling `magic::gencell`. Every
device was drawn, but Magic then reported "The box is in cell ..., not in the edit cell" and
"Couldn't find a cell use named DBOT1", so none of the instances could be selected or moved.
The kit's `sky130::via2_draw` and `via3_draw` failed the same way ("Via2 width must be at
least 0.28um"), because they read the box in internal units. The generators now run through
one proc that switches to internal units around each call, and the script draws its own via
stacks.
