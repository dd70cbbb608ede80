# Core layout

The drawn core (lagwell_core) holds the lowpass and the first all-pass with their CMFB loops and
both 12 pF Cd arrays. layout/core_gds.py draws it with gdstk (`make core-gds`, into build/core_gds/)
from a floorplan table at the end of the script: every row with its pieces and their x positions,
every Metal4 spine with its x, every Metal3 track with its y, its ends and its net, the Cd arrays
with their straps, and the vss shield. Nothing is searched or packed when the script runs. If a
device grows, the script stops and names the piece or track that now collides, and only the table
entries that move need editing. The device sizes sit in their own table, copied from the cells.

![Drawn core](core_layout.png)

The figure is drawn from the layout by `make core-png` (layout/core_png.py). The core measures
570 um x 406 um, 0.2312 mm2 (lagwell_core.area_um2 = 231230 of `signoff run
signoff/lagwell_core.toml --only lvs`, layout at 93001fe). That is over the 0.2 mm2 target; see the
design note on the area of the table-driven core.

## Floorplan

Devices sit in grids, each inside its own guard ring: nMOS grids in a p+ ring to vss, pMOS grids in
an n+ ring on their own NWell. Each row's ports leave the grids on Metal2 straps at their top edges
and drop to Metal3 tracks in the channel above the row. Nets that meet in more than one channel
join on Metal4 spines in a corridor about 50 um wide in the middle of the core, and the core's ports
are labelled at the spines' upper ends.

| Row | Left of the corridor | Right of the corridor |
|---|---|---|
| tails (y = 0) | lp tails, ap1 tails, output-stage tails, across the whole width | |
| sinks | ap1 output CMFB, ap1 output sinks | lp sinks, lp CMFB, ap1 core sinks, ap1 CMFB |
| lowpass | lp gm1, ap1 gm5 | lp gm2 between two dummy wells |
| core | ap1 gm2 between two dummy wells | ap1 gm1a between the wells of dummy gm cell a, two a side |
| load | ap1 gm4, ap1 gm3 | ap1 gm1b between the wells of dummy gm cell b, two a side |

The left halves end at the corridor and the right halves start at it, so the cells with the most
tracks sit nearest the spines. The output stage's cells (gm3, gm4, gm5, its CMFB and its sinks) are
all on the left, beside the l1 spines, to keep the wide-band nodes short.

The two Cd arrays lie side by side over the tails row, lowpass on the left and all-pass on the
right, 4 um above its lower edge. Their TopMetal2 bars rise to two straps just above the row, which
run to the spines of l0p, l0n, corep and coren between the arrays. The strap that lies lower
continues towards the other bar of its array and stops 5 um short of it, so both straps of an array
have nearly the same length.

## Tracks and spines

Every channel is stacked the same way, from the bottom:

1. the single nets (supplies, bias lines, CMFB controls, the gm cells' degeneration midpoints),
2. the differential pairs, each on adjacent tracks in p, n order with a vss track below and above,
   so both nets of a pair have the same two neighbours. Each pair sits as low as it fits, and where
   pairs stack, one vss track serves as the fence of both,
3. the integrating nodes on top: vss, l0p, l0n, vss, corep, coren, vss.

The order holds on each half of a channel. In the sinks channel the integrating nodes run on the
right half only, so they sit just above that half's CMFB tail pairs and below the top of the left
half, which holds the l1 and output CMFB tail pairs with their free tracks. In the tails channel the
output stage's tail-level pairs start at x = 330 um, clear of the corridor, and the all-pass CMFB
tails and dummy gm cell a's sources use the room this leaves beside the lower pairs. In the core
channel the pairs of gm2 and dummy gm cell a share their tracks and fences, one on each half.

The l1 pair and the output CMFB's tail pair have one free track between their nets and between each
net and its vss fence, because both load the all-pass output node (design note on the all-pass
output pole of the table-driven core). In the corridor, the integrating nodes' spines sit in
the order vss, l0p, l0n, vss, vss, vss, corep, coren, vss, and the l1 and output CMFB tail spines have a free
position between them and a vss spine on each side. The other pairs' spines are adjacent in p, n order but not fenced.
A second l0p, l0n pair of spines, between two vss spines at the corridor's right edge, takes l0 up to
gm1b's gates in the load channel, where l0p and l0n run on the right half only, between vss tracks.
The Cd straps land on each net's first spine in the table.

Tracks and spines are 0.6 um wide on a 1.2 um pitch. Where two nets share one column of
diffusion (the p and n drains of interleaved rows), their Metal2 straps sit 1.5 um either side of
the column, so each lies over the same kind of neighbour.

## Shields

The tails row is covered by a vss-tied Metal4 shield from its lower edge up to the first vss track of
its channel, so the Cd arrays and their straps lie over the tail meshes only through the shield. The
shield is drawn as strips at most 22 um wide (a Metal4 plate over 30 um needs slits, Slt.c) with
0.6 um gaps. Under every gap a 1.8 um Metal3 strip, tied to both neighbours, closes the cover, so
each mesh sees metal over all of it. Each strip is tied with Via3 to the vss track it covers. No
spine or track crosses any other grid.

## Matching

| Devices | Arrangement |
|---|---|
| PU tail meshes | eight strings of eight 1 um x 10 um fingers on shared diffusion, level nodes r1 to r7 strapped on Metal2 across the strings, strings of all arrays in a grid interleaved ABCD DCBA four times over, a dummy string at each end, all under the vss shield |
| NU sink meshes | the same with four strings of four fingers, interleaved ABCD DCBA ABCD DCBA |
| output-stage tails | each side two 84-finger levels in series, rows of 21 fingers, the twelve levels interleaved by row in the order AB BA, four rows each, under the vss shield |
| output-stage sinks | rows of 12 fingers, l1p and l1n rows interleaved AB BA |
| gm input pairs and degeneration halves | each side split in two identical wells in the order p n n p, each holding half the input device and one degeneration half, all drawn in one orientation; dummy wells at both ends for gm1a, gm1b and both gm2 cells (below) |
| CMFB sense pairs | each device split in two, stacked sense, reference, reference, sense in its well |
| Cd | 1 pF cap_cmim units, two 6 pF halves in opposite polarity interleaved in two rows (DABABABD over DBABABAD), dummy columns at both edges |

Each of the four wells of a gm cell is an identical copy with the same neighbour spacing. In four of
the cells the two end wells also have a well of the same shape beside them at that spacing, so all
four wells see the same neighbours:

| Cell | Dummy at each end |
|---|---|
| ap1 gm1a, ap1 gm1b | two wells of the schematic's dummy gm cell (a or b), which are drawn exactly as gm1's wells; the dummy cell keeps its own order p n ... n p about gm1's centre |
| lp gm2, ap1 gm2 | a vss-tied copy of one gm2 well (layout/core_gds.py dummy_well): the same devices, straps and trunks, every node and the NWell on vss |

The vss-tied devices are in the layout only. The kit's extraction keeps a device whose four
terminals share one net, and the LVS comparison drops it, as it does for the dummy strings of the
unit meshes (48 on vdd and 16 on vss before these wells), so the cells need no change. lp gm1 and
the output stage's gm3, gm4 and gm5 still end their rows without a dummy: their rows have 17 um to
44 um free, and a dummy well is 25 um to 30 um wide (design note on the gm cells' dummy wells).
Body ties cross each block at most six rows apart, placed symmetrically about the block's middle.

## Checks

| Check | Command | Result (layout at 93001fe) |
|---|---|---|
| DRC, kit deck | `signoff run signoff/lagwell_core.toml --only drc` | 0 errors |
| LVS | `signoff run signoff/lagwell_core.toml --only lvs` and `signoff extract signoff/lagwell_core.toml` | match |
| LU.b and wide-line spacing | `python3 layout/kit_rules.py build/core_gds/lagwell_core.gds` | pass |
| planted cd-polarity fault | the patch (6a70c0b) applied to a copy of 93001fe, `make core-gds`, `signoff extract signoff/lagwell_core.toml` | LVS fails (cap_cmim 2 in the layout, 4 in the schematic) |
| core_pole | `signoff sim signoff/lagwell_core.toml pole --corner tt_27C_3v0` | met, 96.84 Hz to 102.15 Hz over the nine temperature and supply points (extracted core), trim code 14 |
| wideband_pole, first all-pass output | `signoff sim signoff/lagwell.toml blocks --corner ss_0C_2v5` | 58.89 kHz (extracted core); 62.79 kHz at tt_27C_3v0 and 66.34 kHz at ff_70C_3v6 with `--corner` changed |
| tests | `python3 -m pytest -q tests` | 371 passed |

The lvs check of `signoff run` compares the layout with the cells less their estimated loads (design
note on the core's LVS and wire loads).

## Coupling of the integrating nodes

The table reads the simulation netlist build/core_gds/lagwell_core_extracted.spice of `make
coupling` (extracted layout at 93001fe), summing the capacitors between each pair of nets. `make
coupling` prints the first column and the totals; the routing column is the largest of the same sums
once the wells of the cells that the node drives and the CMFB sense tails are left out.
Cd is 12 pF, so 0.1 % is 12 fF.

| Node | Largest from any signal net | Largest from routing | To its partner | Total |
|---|---|---|---|---|
| l0p | lp.gm2.srcn, 35.7 fF (0.30 %) | vcm, 4.0 fF (0.033 %) | 281.3 fF | 1140.9 fF |
| l0n | lp.gm2.srcp, 35.6 fF (0.30 %) | ap1.corep, 4.2 fF (0.035 %) | 281.3 fF | 1144.3 fF |
| corep | ap1.gm2.srcn, 35.6 fF (0.30 %) | nbias, 4.35 fF (0.036 %) | 260.2 fF | 1100.4 fF |
| coren | ap1.gm2.srcp, 35.4 fF (0.30 %) | vcm, 3.9 fF (0.033 %) | 260.2 fF | 1101.0 fF |

The p and n totals differ by 0.29 % (l0) and 0.05 % (core). l0 carries about 57 fF more than at
b1fc316, from its second spine pair and its tracks in the load channel, on both sides alike. The largest figures are the gate area
of the gm cells that the node drives over their own source well (gm2's source for l0 and core, then
gm5's, gm3's and gm1's wells at 20 to 23 fF). The kit's extraction counts that area at about
0.17 fF/um2, the same on both sides and rising and falling with the cell's own source, and no
routing change moves it (design note on gate area over the well in the coupling table). Excluding
those wells and the CMFB sense tails, the largest coupling comes from vcm and nbias, under 4.4 fF.
The largest difference between the p and n coupling from one routing net is nbias, 4.35 fF to corep
against 0.57 fF to coren, from the sink meshes' gate trunks, then ap1.corep, 4.18 fF to l0n against
2.57 fF to l0p. The partner coupling is part of the
integrating capacitance and is matched by construction.

For comparison, the layout before the table (track packer, commit 5d408ef) read 621 fF and 640 fF on
l0p and l0n (3.0 %), 676 fF and 716 fF on corep and coren (5.7 %), and 48.4 fF from l0p to coren.

## Extracted wiring of the wide-band nodes

l1p and l1n carry 225.2 fF and 226.5 fF of wiring (0.6 % apart), 31.9 fF of it between them
(extracted layout at 93001fe), against 247 fF and 265 fF with 43.6 fF between them before the table.
The output CMFB's tails, which load the same node through the sense devices, carry 136.4 fF and
131.2 fF with 10.6 fF between them. The blocks bench reads the first all-pass
output at 58.89 kHz at ss_0C_2v5, 62.79 kHz at tt_27C_3v0 and 66.34 kHz at ff_70C_3v6 (extracted core,
layout at 93001fe), where the layout before the table read 55.1 kHz at ss_0C_2v5.

The kit's extraction rules carry no NWell capacitance, so layout/core_extracted.py adds each
source-tied well's junction capacitance to vss from its drawn area and edge (2146 fF over 26 well
nets), and both configurations simulate that netlist.
