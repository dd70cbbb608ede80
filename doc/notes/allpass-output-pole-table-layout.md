# First all-pass output pole on the table-driven core

On the extracted table-driven core (layout at b4b7737) the blocks bench reads the first all-pass
output at 52.5 kHz at ss_0C_2v5 (`signoff sim signoff/lagwell.toml blocks --corner ss_0C_2v5`).
The wideband_pole row asks 50 kHz and is met, but the layout was to keep 55 kHz, and the layout
before the table read 55.1 kHz in the same run at 5d408ef.

The l1 wiring is not the cause. l1p and l1n carry 221 fF and 223 fF (31.8 fF between them), less
than the 247 fF and 265 fF (43.6 fF) before. With every capacitor on l1p and l1n removed from the
extracted netlist, the same bench read 61.0 kHz, so the l1 wiring costs about 8.5 kHz either way.

The difference lies in the output stages. The bench reads out/(core - in) = (gm3 core - gm5 in)/
(gm4 + sC), and at these frequencies gm4 and gm5 are degenerated stages whose source nodes carry
about half a picofarad each. Under the vss shield over the tails row those source nodes gained
wiring to vss (gm4's srcp 380 fF before, 522 fF now, of which vss 109 fF and 186 fF). Before the
table, gm5's sources carried 43 fF more than gm4's, which lifts the response as the degeneration
is bypassed; now they are within 3 fF of each other. A trial with the shield over the output-stage
tails left out read 117.7 kHz with a response that dips to 0.70 near 150 kHz and rises again, so
the reading follows these source capacitances closely.

Tried, without reaching 55 kHz: a free track inside the l1 pair with the output stage's cells moved
beside the corridor (53.4 to 51.8 kHz, although l1p's wiring fell from 309 fF to 219 fF), and the p
and n drains of a shared diffusion column 3 um apart (51.8 to 52.5 kHz). Two free tracks inside the
pair left l1's wiring unchanged and were not kept. Not tried:
a gm4 and gm5 source imbalance made on purpose, which would tune the reading rather than the node.
Open: the output stages' tails need either to leave the area under the Cd arrays (about 0.03 mm2
more) or a shield that couples less to their source straps.
