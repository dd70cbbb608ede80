# Dummy wells for the gm cells

Each gm cell's four wells (p n n p, identical copies) ended at the corridor, the core's edge or
another cell's wells, so the two end wells had a different neighbour on their outer side than the
two inner ones. We wanted a well of the same shape at the cell's own spacing (1.6 um between
outlines) beside both end wells of every cell, without growing the core.

What was done (layout at b1e6c07, kept at 93001fe):

- gm1a and gm1b of the first all-pass each take the core row's or the load row's right half with
  two wells of a schematic dummy gm cell at each end (dummy cell a around gm1a, b around gm1b). The
  dummy cells are drawn exactly as gm1's wells, and eight wells of 30.16 um fill the 252.48 um
  right half exactly. Because gm1b now sits in the load row, l0 has to reach the load channel, so
  a second l0p, l0n spine pair with a vss spine on each side was added at the corridor's right edge.
- lp gm2 and ap1 gm2 have a vss-tied copy of one of their wells at each end (dummy_well in
  layout/core_gds.py). Every node of the copy, and its NWell through its ring, drops to the vss track
  of its channel. Both rows had the 80 um needed free.

The vss-tied pMOS devices do not change LVS. The kit's Magic extraction writes a device whose four
terminals are on one net, and signoff's comparison leaves it out, as it already did for the unit
meshes' dummy strings on vdd and vss. layout/core_extracted.py skips the vss wells when it adds NWell
capacitance, since they have no bias.

Not done: lp gm1, and gm3, gm4 and gm5 of the output stage. The left halves of the lowpass and load
rows hold two cells each (lp gm1 with gm5, gm4 with gm3), and have 24 um and 44 um free, while two
dummy wells need 60 um (gm1 shape) or 54 um (output shape) per cell, or at least 53.6 um for the
gm4, gm3 pair if they share their inner ends. Moving a cell to the right half would lengthen the
output stage's wide-band nodes, and a fourth row of wells would add about 36 um of height. These
cells need the re-planned rows that the area target needs as well (note on the area of the
table-driven core).
