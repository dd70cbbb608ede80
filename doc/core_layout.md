# Core layout

The drawn core (lagwell_core) holds the lowpass and the first all-pass with their CMFB loops and
both 12 pF Cd arrays. It is drawn by layout/core_gds.py (`make core-gds`, into build/core_gds/) with
explicit placement. The device sizes sit in one table near the end of the script, copied from the
cells, so a size change in a cell is a one-line edit there.

![Drawn core](core_layout.png)

The figure is from the layout, drawn by `make core-png` (layout/core_png.py) from
build/core_gds/lagwell_core.gds. The core measures 492 um x 406 um, 0.200 mm2 (layout, the lvs
check's figure lagwell_core.area_um2 of `signoff run signoff/lagwell_core.toml --only lvs`, with
64-finger PU tails and two-level output-stage tails). The tails at four times the gate area took it
from 0.120 mm2.

## Floorplan

Devices sit in grids, each inside its own guard ring: nMOS grids in a p+ ring to vss, pMOS grids in
an n+ ring on their own NWell. The grids fill rows from the bottom up. The two tallest, the
all-pass core's tails and the output stage's tails (about 140 um high), share the lowest row. The
lowpass tails, the output stage's sinks and both core sink grids follow, then the output stage's
wells, then the wells of the integrating nodes' gm cells and CMFB amplifiers. The output stage's
sinks and wells sit in adjacent rows to keep the wide-band output nodes short, and the wells of one
gm cell always share a row. The integrating nodes' wells have no order to keep, so they are packed
widest cell first into the first row with room, starting beside the output stage's wells, which
fits them in three rows. Every net leaves a grid on a Metal2 strap at its top
edge and drops to a Metal3 track in the channel above the row. Nets met in more than one channel run
on Metal4 spines, and the core's ports are labelled at the spines' upper ends. The script tries row
widths from 300 um up and keeps the one with the smallest area.

The two Cd arrays lie over the lowest rows, which use no metal above Metal4. Their plate bars on
TopMetal2 run to the spines of their nets, where a via stack comes down to Metal4.

## Matching

| Devices | Arrangement |
|---|---|
| PU tail meshes | eight strings of eight 1 um x 10 um fingers on shared diffusion, level nodes r1 to r7 strapped on Metal2 across the strings, strings of all arrays in a grid interleaved ABCD DCBA four times over, a dummy string at each end |
| NU sink meshes | the same with four strings of four fingers, interleaved ABCD DCBA ABCD DCBA |
| output-stage tails | each side two 84-finger levels in series (vdd to the tail node, tail node to the source), rows of 21 fingers, the twelve levels interleaved by row in the order AB BA, four rows each, so every level has the block's centroid |
| output-stage sinks | rows of 1 um fingers, devices interleaved by row in the order AB BA |
| gm input pairs | each side split in two wells, placed p n n p, each holding half the input device and one degeneration half |
| gm2 degeneration halves | each 3 x 3 mesh drawn as three strings of three 2.5 um x 3.95 um fingers on shared diffusion, one diffusion column per level node, strapped on Metal2 across the strings. Each mesh sits whole in one well, so the p n n p order gives the four meshes one centroid |
| CMFB sense pairs | each device split in two, stacked sense, reference, reference, sense in its well |
| Cd | 1 pF cap_cmim units, two 6 pF halves in opposite polarity interleaved in two rows (DABABABD over DBABABAD), dummy columns at both edges |

Body ties cross each block at most six rows apart, at rows placed symmetrically about the block's
middle, so every p+ area in a well and every N+ area outside one lies within 20 um of a tie.

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, kit deck | `signoff run signoff/lagwell_core.toml --only drc` | 0 errors |
| LVS | `signoff extract signoff/lagwell_core.toml` | circuits match uniquely |

The lvs check of `signoff run` waits for the cells to drop their estimated wire loads (design note
on the core's LVS and wire loads).

## Extracted wiring

The extracted netlist carries every net's wiring capacitance, the plates' parasitics included. For the
nodes that set the poles it reads as below (`make core-extracted`, Magic's extraction of the layout
above through layout/magic_extract.toml, capacitance summed over build/extracted/lagwell_core.spice).

| Node | Total wiring capacitance | Of which to the other side |
|---|---|---|
| l0p, l0n (lowpass Cd) | 621 fF, 640 fF | 151 fF |
| all-pass core (corep, coren) | 676 fF, 716 fF | 234 fF |
| l1p, l1n (all-pass output) | 247 fF, 265 fF | 44 fF |

The all-pass output node was first sized for 60 kHz with about 30 fF of estimated wiring, and the
drawn core read 45 kHz (design note on the first all-pass output pole on the drawn core). The output
stages now carry 42 PU tails, each drawn as two 84-finger levels. On the extracted core the first
all-pass output reads 59.1 kHz at tt_27C_3v0 and 55.1 kHz at ss_0C_2v5 (blocks bench, runs
core64/blocks_tt and core64/blocks_ss), against 77 kHz at tt_27C_3v0 on the schematic, and the
power bench reads 2.10 uW at tt_27C_3v0 (run core64/power_tt).

The kit's extraction rules carry no NWell capacitance, so layout/core_extracted.py adds each
source-tied well's junction capacitance to vss from its drawn area and edge (2135 fF over 26 well
nets), and both configurations simulate that netlist.
