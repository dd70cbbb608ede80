# Core layout with the tails at four times the gate area

The first build of the two-level output-stage tails stopped in layout/core_gds.py with "drops of
pbias and ap1.gm5.srcp too close". In those rows the source columns carry vdd and the six stage
sources, so the first diffusion column holds seven Metal2 straps, the outermost 4.5 um to its left,
and that strap landed 0.15 um from the gate trunk 3 um left of the Activ. Fix: the gate trunks of a
block move left by as far as its first column's straps reach.

The lower level of each tail is drawn with the stage's source on the even columns and the tail node
on the odd ones, as the upper level has vdd and the tail node. The tail nodes then share the odd
columns (six nets) and vdd and the sources the even ones (seven), where the other way round an odd
column would need twelve straps in its 10.4 um.

With the old floorplan order (sinks and tails of both sections first, then the output stage) the
area search settled on a core 278 um wide and 718 um high. The two grids that grew tallest, the
all-pass core's tails and the output stage's tails, now share the lowest row, and the wells pack
into the room the last fixed row leaves. That gives 492 um x 406 um, 0.200 mm2 (layout, lvs check's
area figure).

The larger tails were undone afterwards, because the bias no longer started after a supply ramp at
ss_0C_2v5 with them (note on the larger tail arrays and the start-up). layout/core_gds.py is back
at the 4 x 4 meshes and one-device output tails.
