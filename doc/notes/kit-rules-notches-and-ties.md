# Kit rules: notches and floating ties

layout/kit_rules.py measures two rules that the kit's deck leaves to us on the drawn core: LU.b
(every part of an N+ area outside a well within 20 um of a substrate tie) and the wide-line spacing
(0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside a line wider
than 0.39 um, each over a run above 1 um; 0.6 um where width and run pass 10 um; 5 um on TopMetal2
beside a line wider than 5 um over a run above 50 um). The design review (review after the drawn
core and the model) found two shapes that the first version passed.

## What was missed

The first version, written with gdstk, merged each layer and measured the space from a wide part to
every other polygon. A notch within one polygon was never measured. Two 1 um Metal2 arms 0.2 um
apart, joined by a bar below them over a 5 um run, are one polygon, so the U passed.

It also counted every p+ area outside a well (Activ under pSD, outside NWell) as a substrate tie. A
floating 1 x 1 um p+ island, with no contact and no net, held the N+ beside it within reach and
passed LU.b.

## Fix

The script now uses KLayout's Python module. For the spacing, the wide parts are the merged layer
sized down and up by half the width, and every edge of the merged layer is checked against the
wide parts' outer edges with the projection metric. Edges do not know which polygon they came
from, so the U's inner edges face each other like two separate lines and the U reads 0.200 um. We
first tried KLayout's separation check between the layer and its own wide part, the form that the
kit's deck uses for M1.e and Mn.e, and in KLayout 0.30.12 it passed the same U.

The kit's own deck has the same blind spot. Its run_drc.py with `--table=metaln --mp=1 --no_feol
--no_density --no_offgrid` (KLayout 0.30.8) ran M2.e on the U and flagged it only under M2.b at
0.2 um apart, and passed it at 0.23 um apart, which is under M2.e's 0.24 um but above M2.b's
0.21 um. So a notch beside a wide line is ours to catch, and kit_rules.py is the check for it.

For LU.b a tie is now p+ outside the wells that a Cont joins, through Metal1 and every via and
metal up to TopMetal2, to the net that carries a vss label. The net is traced with KLayout's
LayoutToNetlist on the flattened cell, and a label counts on a metal's drawing, label, pin or text
purpose. The core labels vss on a Metal4 pin of its spine. A layout with no vss label fails, and
every p+ area that is left out is printed with its place.

Both shapes are test layouts in tests/test_kit_rules.py, each with its counterpart: the U fails at
0.2 and 0.23 um and passes at 0.24 um, and the island fails bare, without its contact, on a Metal1
pad that is not vss and with a via missing from its stack, and passes once contacted under a Metal1
pad labelled vss or joined up to a vss label on Metal4. The older tests draw their tie as the
contacted, labelled island.

## Today's core

`make core-gds`, then `python3 layout/kit_rules.py build/core_gds/lagwell_core.gds`, at commit
1a4c9a9 (drawn layout, no corner applies), passes every rule.

| rule | reading |
|---|---|
| LU.b | 11 contacted substrate ties on vss, no p+ left out, farthest N+ point 11.58 um from a tie (4537 um2 of N+ in 72 pieces) |
| Metal1, wider than 0.3 um | no violation, least space over a run above 1 um 0.500 um |
| Metal2, wider than 0.39 um | no violation, least space 0.850 um |
| Metal3 and Metal4, wider than 0.39 um | no violation, least space 0.900 um |
| Metal5, wider than 0.39 um and wider than 10 um | no violation, least space 0.600 um |
| TopMetal2, wider than 5 um | no violation, least space 5.000 um |
| Metal1 to Metal4, wider than 10 um | no wide parts |

The readings agree with the first version's on LU.b, so no tie in the core was floating and no
notch hid a violation. Note that Metal5 beside the Cd plates (wider than 10 um) and TopMetal2
beside its wide lines sit exactly at their limits of 0.6 um and 5 um, with no margin.
