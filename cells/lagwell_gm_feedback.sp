* lagwell_gm_feedback: gm cell for the integrating node, degeneration halves of 40 um2
.subckt lagwell_gm_feedback vdd vss inp inn outp outn pbias

* tail sources
xtailp srcp pbias vdd vdd lagwell_pu_array $ one PU, 0.8 nA, 16 fingers for a 1.1 % current sigma (pL10_W1_J300p)
xtailn srcn pbias vdd vdd lagwell_pu_array $ one PU, 0.8 nA, 16 fingers for a 1.1 % current sigma (pL10_W1_J300p)

* input pair
XMinp outn inp srcp srcp sg13_hv_pmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker, 80 pA/um weak inversion (pL10_J100p)
XMinn outp inn srcn srcn sg13_hv_pmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker, 80 pA/um weak inversion (pL10_J100p)

* degeneration
* Split between the two inputs for linearity, as in lagwell_gm. This cell's input is the 12 pF node,
* so its halves can be 40 um2 at the same W/L. At 10 um2 each half cost about 0.6 % of section gain
* per sigma.
XMdegp mid inp srcp srcp sg13_hv_pmos w=5u l=7.9u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ own-input half of W/L = 0.63, 40 um2 for matching (pL10_J100p)
XMdegpx mid inn srcp srcp sg13_hv_pmos w=5u l=7.9u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ opposite-input half of W/L = 0.63, 40 um2 for matching (pL10_J100p)
XMdegn mid inn srcn srcn sg13_hv_pmos w=5u l=7.9u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ own-input half of W/L = 0.63, 40 um2 for matching (pL10_J100p)
XMdegnx mid inp srcn srcn sg13_hv_pmos w=5u l=7.9u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ opposite-input half of W/L = 0.63, 40 um2 for matching (pL10_J100p)

* well capacitance
* Each side's devices share one n-well on their source, about 16 um x 24 um with 80 um of edge.
* The kit's ddnwpsub diode gives 0.041 fF/um2 and 0.36 fF/um at the 1 V that the well sits above vss.
Cwell_p srcp vss 45f
Cwell_n srcn vss 45f

* wire loads
Cw_vdd vdd vss 5f
Cw_inp inp vss 5f
Cw_inn inn vss 5f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_pbias pbias vss 5f
Cw_srcp srcp vss 2f
Cw_srcn srcn vss 2f
Cw_mid mid vss 2f
.ends lagwell_gm_feedback
