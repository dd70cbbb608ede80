* lagwell_gm_feedback: gm cell for the integrating node, degeneration halves of 89 um2
.subckt lagwell_gm_feedback vdd vss inp inn outp outn pbias

* tail sources
xtailp srcp pbias vdd vdd lagwell_pu_array $ one PU, 0.8 nA, 64 fingers for a 0.5 % current sigma (pL10_W1_J100p)
xtailn srcn pbias vdd vdd lagwell_pu_array $ one PU, 0.8 nA, 64 fingers for a 0.5 % current sigma (pL10_W1_J100p)

* input pair
XMinp outn inp srcp srcp sg13_hv_pmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker, 80 pA/um weak inversion (pL10_J100p)
XMinn outp inn srcn srcn sg13_hv_pmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker, 80 pA/um weak inversion (pL10_J100p)

* degeneration
* Split between the two inputs for linearity, as in lagwell_gm. Each half is a 3 x 3 mesh of the gm
* cell's own 2.5 um x 3.95 um half, so W/L is the same and gm1/gm2 is a count of like devices. One
* 5 um x 7.9 um device of the same W/L came out 2.8 % weaker and set the all-pass gain at 1.05.
* The 89 um2 a half costs little here, because this cell's input is the 12 pF node.
XMdegp1a dp1 inp srcp srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegp1b dp1 inp srcp srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegp1c dp1 inp srcp srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegp2a dp2 inp dp1 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegp2b dp2 inp dp1 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegp2c dp2 inp dp1 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegp3a mid inp dp2 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegp3b mid inp dp2 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegp3c mid inp dp2 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)

XMdegpx1a dpx1 inn srcp srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegpx1b dpx1 inn srcp srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegpx1c dpx1 inn srcp srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegpx2a dpx2 inn dpx1 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegpx2b dpx2 inn dpx1 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegpx2c dpx2 inn dpx1 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegpx3a mid inn dpx2 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegpx3b mid inn dpx2 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegpx3c mid inn dpx2 srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)

XMdegn1a dn1 inn srcn srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegn1b dn1 inn srcn srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegn1c dn1 inn srcn srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegn2a dn2 inn dn1 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegn2b dn2 inn dn1 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegn2c dn2 inn dn1 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegn3a mid inn dn2 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegn3b mid inn dn2 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegn3c mid inn dn2 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)

XMdegnx1a dnx1 inp srcn srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegnx1b dnx1 inp srcn srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegnx1c dnx1 inp srcn srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegnx2a dnx2 inp dnx1 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegnx2b dnx2 inp dnx1 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegnx2c dnx2 inp dnx1 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegnx3a mid inp dnx2 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegnx3b mid inp dnx2 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)
XMdegnx3c mid inp dnx2 srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ gm cell's half as a unit (pL5_J100p)

* well capacitance
* Each side's devices share one n-well on their source, about 24 um x 24 um with 96 um of edge.
* The kit's ddnwpsub diode gives 0.041 fF/um2 and 0.36 fF/um at the 1 V that the well sits above vss.
Cwell_p srcp vss 58f
Cwell_n srcn vss 58f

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
