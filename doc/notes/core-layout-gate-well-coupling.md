# Gate area over the well in the core's coupling table

The layout's aim for each integrating node (l0p, l0n, corep, coren) is less than 0.1 % of Cd
(12 fF) of coupling from any other signal net. The extracted core at b1fc316 misses it: l0p reads
35.7 fF from lp.gm2.srcn (0.30 %), and every integrating node reads about 35 fF from the source of
the gm2 cell it drives and 20 to 23 fF from the sources of gm5, gm3 and gm1. The same figures were
there before the floorplan table (36.4 fF from l0p to lp.gm2.srcn at 5d408ef).

Cause: these nets are the wells of the gm cells whose gates the node drives (each gm cell's pMOS
wells sit on their own source). A single gm2 well extracted alone with Magic and the kit's rules
gave 15.2 fF between the gate net and the well for the nine 2.5 um x 3.95 um degeneration gates
(89 um2) and 7.5 fF for the 5 um x 10 um input half (50 um2), about 0.17 fF/um2 of gate. The
extraction counts the gate area over the well, so the figure follows the device sizes and not the
routing. It is the same on the p and n sides, and the well follows its own gate in a degenerated
pair, so it does not carry another signal into the node.

Not fixed. No routing change moves it; smaller gates would change the cells. Excluding the wells of
the driven cells and the CMFB sense tails, the largest coupling to an integrating node is 4.4 fF
(nbias to corep, 0.036 %), within the aim.
