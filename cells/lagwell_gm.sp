* lagwell_gm: degenerated weak-inversion pMOS transconductor
.subckt lagwell_gm vdd vss inp inn outp outn pbias

* tail sources
xtailp srcp pbias vdd vdd lagwell_pu_array $ one PU, 0.8 nA, 64 fingers for a 0.5 % current sigma (pL10_W1_J100p)
xtailn srcn pbias vdd vdd lagwell_pu_array $ one PU, 0.8 nA, 64 fingers for a 0.5 % current sigma (pL10_W1_J100p)

* input pair
XMinp outn inp srcp srcp sg13_hv_pmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker, 80 pA/um weak inversion (pL10_J100p)
XMinn outp inn srcn srcn sg13_hv_pmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker, 80 pA/um weak inversion (pL10_J100p)

* degeneration
* Each side's triode width is split between the two inputs. With every gate on its own input the
* channel gave -38.2 dBc THD at L2 (thd bench, typical, schematic); the split gives about -52 dBc.
* The halves are 2.5 um x 3.95 um because their gate capacitance sees the full differential input:
* at 5 um x 7.9 um the next section's two gm1 cells pulled the first all-pass output pole to 50 kHz.
XMdegp mid inp srcp srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ triode at zero VDS, own-input half of W/L = 1.27 for m near 0.5 (pL5_J100p)
XMdegpx mid inn srcp srcp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ opposite-input half of W/L = 1.27, for linearity (pL5_J100p)
XMdegn mid inn srcn srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ triode at zero VDS, own-input half of W/L = 1.27 for m near 0.5 (pL5_J100p)
XMdegnx mid inp srcn srcn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=1.25p as=1.25p pd=6u ps=6u $ opposite-input half of W/L = 1.27, for linearity (pL5_J100p)

* well capacitance
* Each side's devices share one n-well on their source, about 14 um x 18 um with 64 um of edge.
* The kit's ddnwpsub diode gives 0.041 fF/um2 and 0.36 fF/um at the 1 V that the well sits above vss.
Cwell_p srcp vss 33f
Cwell_n srcn vss 33f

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
.ends lagwell_gm
