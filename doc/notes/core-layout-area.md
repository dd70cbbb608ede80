# Area of the table-driven core

The table-driven core measures 570 um x 424 um, 0.2415 mm2 (the lvs check's figure
lagwell_core.area_um2 of `signoff run signoff/lagwell_core.toml --only lvs`, layout at b1fc316),
over the 0.2 mm2 target. The track packer's core was 0.200 mm2 with the same devices.

The width is set by the tails row (the three tail grids side by side, 569 um), which also carries
the two Cd arrays. The devices' rows are 263 um high, and the channels take 160 um. The channel
over the tails row alone needs 43 track positions, because every gm cell's two sources and the
output stages' tail nodes leave that row.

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

Not fixed. The fences give every pair the same neighbours, as the matching rules ask, and cost
about 0.017 mm2 (b4b7737 against the same table with only l0, core, l1 and the inputs fenced). Left
to try: a second spine corridor at the right edge for the output stages' sources, which would
shorten the tails channel, and the tail grids drawn wider and lower.
