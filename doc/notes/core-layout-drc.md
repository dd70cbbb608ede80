# Core layout: first DRC failures

The first lowpass drawn from the device grids failed two rules of the kit's deck (`signoff run` with
`--only drc` on the lowpass test cell).

pSD.i1 asks for 0.40 um of pSD around a pMOS gate inside ThickGateOx. The implant stopped 0.30 um
above the top dummy string of each pMOS unit mesh, which is flipped so that its gate bar faces down.
Fix: the implant now reaches 0.45 um beyond the devices at both ends of a block.

LU.a asks for every part of a p+ area in an NWell to lie within 20 um of an n+ well tie. The unit
meshes are 42 um long and 18 strings high, so the middle strings were 26 um from the guard ring.
Fix: a body tie runs across each block at most six rows apart. The ties sit at rows placed
symmetrically about the block's middle, so the interleaved arrays keep their common centroid. The
nMOS grids get the same p+ ties, which also keeps every N+ area within 20 um of a substrate tie
(LU.b, which the deck does not check).

Once the channels shared tracks, a Via3 landing 0.6 um wide sat 0.2 um from a Via2 landing on the
same 0.5 um Metal3 track and left a notch (M3.b). Fix: Metal3 tracks and Metal4 spines are drawn
0.6 um wide, as wide as the via landings.
