# layout: MIM units too close to other metal3

The first DRC run of sc2 reported 389 errors of capm.2b_a in KLayout (1.2 um from a MIM bottom
plate to other metal3) and 6116 of capm.11 in Magic (1.34 um from the MIM layer to unrelated
metal3). The units sat at a 7.5 um pitch, 0.64 um apart, and the first bus of each channel ran
0.3 um under the bottom plates, which is the plain metal3 spacing. The bottom plate of a unit is
6.86 x 5.4 um and its MIM layer reaches 1.77 um right and 3.23 um left of the unit's centre,
so the pitch is now 8.1 um, and the nearest bus of a channel is 4.15 um from the centre of
the row on either side. Wide-metal spacing (m3.3cd, met3.3d) cleared with the same change.
