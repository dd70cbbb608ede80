# First all-pass output pole on the table-driven core

The first table-driven core with every pair fenced (layout at b4b7737) read the first all-pass
output at 52.5 kHz at ss_0C_2v5 on the extracted core (`signoff sim signoff/lagwell.toml blocks
--corner ss_0C_2v5`). The wideband_pole row asks 50 kHz, but the layout was to keep 55 kHz, and
the layout before the table read 55.1 kHz in the same run at 5d408ef.

The l1 wiring was not the cause. l1p and l1n carried 221 fF and 223 fF (31.8 fF between them),
less than the 247 fF and 265 fF (43.6 fF) before. Two trials on the output stage's source nodes,
which gained wiring to vss under the tails' shield, did not move the reading either: the Cd arrays
redrawn as 5 x 4 units over the PU meshes only, with no shield over the output-stage tails, read
52.6 kHz.

To find the cause, the capacitors of one group of nets in the extracted netlist were replaced by
those of the earlier layout, and the bench run again at ss_0C_2v5:

| Nets given the earlier layout's capacitors | Reading |
|---|---|
| none | 52.5 kHz |
| l1p, l1n | 51.6 kHz |
| sources, midpoints and tail nodes of gm3, gm4, gm5 | 53.3 kHz |
| the output CMFB's control (octl) and tails | 59.1 kHz |
| all of the above | 58.4 kHz |

Cause: the output CMFB's two tail nets ran on adjacent tracks over their whole length, with vss
fences beside them: 30.7 fF between the tails and 167 fF in all on each, against 107 fF before. The
tails are the sources of the sense devices whose gates sit on l1p and l1n, so the coupling between
them loads the differential output node through the sense devices' gate capacitance.

Fix: the output CMFB's tail pair gets a free track between its nets and between each net and its
fence, as the l1 pair has. The tails now carry 137.5 fF each, 10.7 fF of it between them, and the
bench reads 58.9 kHz at ss_0C_2v5 (layout at b1fc316).
