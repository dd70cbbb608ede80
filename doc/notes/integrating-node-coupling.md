# Coupling onto the integrating nodes

Each section integrates on a 12 pF Cd between its two integrating nodes, so charge coupled onto one
side from another net, or a parasitic capacitance that differs between the sides, moves the pole
and adds a common-mode to differential path. lagwell/coupling.py reads the extracted core and gives,
for each pair, the largest capacitance onto either node from a signal net, its share of Cd, and the
total on each side. `make coupling` extracts the core and runs it.

Every net other than vdd and vss counts as a signal net, the bias nets included. The pair's own
partner is left out, because the wiring between the two nodes adds to Cd rather than bringing in
another signal (`--with-partner` counts it). Only the extraction's capacitor elements are summed, so
a side's total is its extracted capacitance to the supplies and to every other net. The device
capacitances are left to the models, and the Cd units themselves, which are devices, are not in it. The
difference is p minus n over the mean of the two.

`make coupling` at commit 1a4c9a9 (extracted layout, Magic's extraction by `make core-extracted`,
no simulation corner) reads:

| pair | largest coupling | from net | onto | share of Cd | total, p side | total, n side | p - n |
|---|---|---|---|---|---|---|---|
| l0p/l0n | 39.45 fF | pbias | l0n | 0.329 % | 620.7 fF | 639.5 fF | -3.00 % |
| xap1_corep/xap1_coren | 43.42 fF | xap1_xgm2_srcp | xap1_coren | 0.362 % | 676.4 fF | 716.3 fF | -5.73 % |

The wiring between the nodes of each pair is 150.6 fF in the lowpass and 234.4 fF in the all-pass
core. The sides differ by 19 fF and 40 fF, which is 0.16 % and 0.33 % of Cd.
