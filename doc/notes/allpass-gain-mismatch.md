# All-pass gain spread under mismatch

The first build loaded each all-pass output with a diode fed by 54 tail units less a 38-unit
bleeder. The impulse bench over its 10 mismatch samples read L1 at 13.7 % and L2 at 33.1 % in the
worst sample at tt_27C_3v0, and 15.6 and 40.0 % at ss_0C_2v5 (schematic). The diode set the section
gain through the nMOS to pMOS bias ratio, the bleeder's own mismatch and the output offset, and the
gm cells' tails were single 1 um x 10 um fingers (3.4 % of gain a sigma for gm2's).

## Rebuilt section

The output stage is now gm3, gm5 and a self-connected gm4, three identical degenerated stages on
nMOS sinks under their own CMFB loop. The core's tails and sinks are 16-finger unit arrays, and
gm2's degeneration halves are 3 x 3 meshes of the gm cell's half (note: all-pass gain of 1.05 from
unlike degeneration devices). The mismatch budget has a note of its own. All figures below are
from the schematic with 10 fixed-seed samples, and the run folder is given in brackets.

| attempt | change | corner | L1 worst | L2 worst | L2 offset sigma |
|---|---|---|---|---|---|
| first build | diode load, single-finger tails | tt_27C_3v0 | 13.7 % | 33.1 % | 16 mV rms |
| 1 | three like output stages, 16-finger core tails, 89 um2 gm2 halves | tt_27C_3v0 (imp3_tt10) | 2.94 % | 3.59 % | 6.16 mV |
| 1 | same | ss_0C_2v5 (imp_ss10, imp3_ss10) | 3.30 % | 3.54 % | 6.17 mV |
| 1 | same | ff_70C_3v6 (imp3_ff10) | 2.68 % | 3.60 % | 6.14 mV |
| 2 | gm2 tails as four 16-finger arrays, two in parallel at each of two levels | tt_27C_3v0 (imp2_tt10) | 2.83 % | 3.85 % | 7.52 mV |
| 2 | same | ff_70C_3v6 (imp2_ff10) | 3.10 % | 4.71 % | 7.47 mV |

The nominal runs of attempt 1 read L1 at 1.32 % and L2 at 1.86 % at tt_27C_3v0 (imp1), with an
all-pass gain of 0.995 at tt, 0.996 at ss and 0.994 at ff (blocks bench).

Attempt 1 meets the impulse rows at every corner with about 1.4 % to spare, and misses the design
aim of 3.5 % for the worst L2 sample by about 0.1 % at each corner. Attempt 2 halved the gm2 tails'
share of the budget, but the stacked arrays carry 0.35 % more current than one array, which took
the all-pass gain to 0.992 and the nominal L2 error to 2.02 %. Its worst samples came out higher,
not lower, because adding devices reorders the mismatch draws, and 10 samples do not resolve a
change of the section sigma from 2.2 to 1.9 %. It also made the impulse bench 50 % slower at tt
(74 s against 49 s) and one sample at ss_0C_2v5 ran over 11 minutes. Attempt 1 stands.

What remains after attempt 1 is spread over many like terms (gm1 tails, gm2 tails, gm1 and gm3
degeneration halves, gm3 tails, each 0.5 to 1.2 %). The gm1 halves sit on the previous section's
wide-band output, so their area is held by the 60 kHz output pole. A further step would be larger
tail arrays on every gm cell, at a cost in simulation time that the CI budget has to carry.
