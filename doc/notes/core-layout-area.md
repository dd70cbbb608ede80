# Area of the table-driven core

The table-driven core measures 570 um x 406 um, 0.2312 mm2 (the lvs check's figure
lagwell_core.area_um2 of `signoff run signoff/lagwell_core.toml --only lvs`, layout at 93001fe),
over the 0.2 mm2 target. The track packer's core was 0.200 mm2 with the same devices.

The width is set by the tails row (the three tail grids side by side, 569 um), which also carries
the two Cd arrays. The devices' rows are 263 um high, and the channels take 140 um (at 93001fe). The
channel over the tails row alone needs 37 track positions, because every gm cell's two sources and
the output stages' tail nodes leave that row.

Where the area went, as the width times the height of each version of the table (the first, the
fourth and the last are the lvs check's figures):

| Layout | Area |
|---|---|
| packer and width search, tracks shared freely (5d408ef) | 0.200 mm2 |
| table, no fences, 1.5 um pitch (22e1ac8) | 0.223 mm2 |
| table, every differential pair between vss tracks, 1.5 um pitch | 0.259 mm2 |
| table, every pair fenced, 1.2 um pitch (b4b7737) | 0.2435 mm2 |
| table, only l0, core, l1 and the inputs fenced, 1.2 um pitch | 0.225 mm2 |
| b4b7737 with free tracks inside the output CMFB's tail pair (a9ab954) | 0.248 mm2 |
| pairs placed one by one, fences merged where pairs stack (b1fc316) | 0.2415 mm2 |
| b1fc316 with dummy wells for gm1a, gm1b and both gm2 cells (b1e6c07) | 0.2415 mm2 |
| l0 and core on the sinks channel's right half only, the corridor's short pairs of the tails channel lower, fences shared in the lowpass, core and load channels (93001fe) | 0.2312 mm2 |

Not fixed. The fences give every pair the same neighbours, as the matching rules ask, and cost
about 0.017 mm2 (b4b7737 against the same table with only l0, core, l1 and the inputs fenced).

Why a new order of the same rows will not reach the target: at the tails row's width of 569.44 um,
0.2 mm2 leaves 351 um of height. The tails row and its channel take 188.2 um (93001fe), so 163 um
remain for everything above. The pieces alone take 123 um of that (ap1's sink grid is 74.5 um high,
and the three rows of wells 16.3, 16.3 and 15.8 um), which leaves 40 um for four channels that
need 95 um (24.9, 27.3, 20.1 and 22.6 um, 70 track positions in all). The other ideas gain less
than the 31,200 um2 still needed:

| Idea | Gain at most |
|---|---|
| tail grids wider and lower (72,900 um2 of ringed grids, so no lower than 128 um at this width) | 15 um of height, 8,500 um2 |
| Cd arrays over more rows (each 247 um x 64 um, already over the tails row with 75 um of it free above them, so they take no area of their own) | none unless the tails row shrinks |
| tracks under the Cd straps (7.3 um between the shield's vss track and vdd, kept free so that no track runs under a strap) | 4,200 um2, and signal tracks under the straps |

What can reach it is a different structure: rows that face one channel from both sides (ports
leaving a flipped row at its lower edge), so two rows share their singles and integrating tracks,
or a narrower core with the tails stacked. Either is a new floorplan table, not an edit of this
one, and was not started.
