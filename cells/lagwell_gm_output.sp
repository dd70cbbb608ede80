* lagwell_gm_output: all-pass output stage, one of gm3, gm4 and gm5
.subckt lagwell_gm_output vdd vss inp inn outp outn pbias

* tail sources
* 42 fingers give about 590 nS a side with m = 0.5. 36 fingers were sized for 60 kHz with the
* schematic's loads, but the drawn core's l1 wiring brought the first all-pass output to 45 kHz,
* and 48 fingers took the channel past its 2.2 uW. Each tail is two levels of 84 fingers in
* series, the same W/L as 42 fingers at four times the gate area, for the section gain's match.
XMtailp_top tailp pbias vdd vdd sg13_hv_pmos w=84u l=10u ng=84 ad=15.96p as=16.26p pd=115.92u ps=118.52u $ upper level of 42 PU, 33.6 nA, 0.3 % current sigma for the pair of levels (pL10_W1_J300p)
XMtailp srcp pbias tailp vdd sg13_hv_pmos w=84u l=10u ng=84 ad=15.96p as=16.26p pd=115.92u ps=118.52u $ lower level of 42 PU (pL10_W1_J300p)
XMtailn_top tailn pbias vdd vdd sg13_hv_pmos w=84u l=10u ng=84 ad=15.96p as=16.26p pd=115.92u ps=118.52u $ upper level of 42 PU, 33.6 nA, 0.3 % current sigma for the pair of levels (pL10_W1_J300p)
XMtailn srcn pbias tailn vdd sg13_hv_pmos w=84u l=10u ng=84 ad=15.96p as=16.26p pd=115.92u ps=118.52u $ lower level of 42 PU (pL10_W1_J300p)

* input pair
XMinp outn inp srcp srcp sg13_hv_pmos w=20u l=5u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u $ 100 um2, 1.4 nA/um weak inversion (pL5_J1n)
XMinn outp inn srcn srcn sg13_hv_pmos w=20u l=5u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u $ 100 um2, 1.4 nA/um weak inversion (pL5_J1n)

* degeneration, split between the two inputs as in lagwell_gm
XMdegp mid inp srcp srcp sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ own-input half of W/L = 2.5 for m = 0.51 (pL5_J1n)
XMdegpx mid inn srcp srcp sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ opposite-input half of W/L = 2.5 for m = 0.51 (pL5_J1n)
XMdegn mid inn srcn srcn sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ own-input half of W/L = 2.5 for m = 0.51 (pL5_J1n)
XMdegnx mid inp srcn srcn sg13_hv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ opposite-input half of W/L = 2.5 for m = 0.51 (pL5_J1n)

* well capacitance
* One n-well a side on its source, about 24 um x 16 um with 80 um of edge. The kit's ddnwpsub diode
* gives 0.041 fF/um2 and 0.36 fF/um at the 1 V that the well sits above vss.
Cwell_p srcp vss 45f
Cwell_n srcn vss 45f

* wire loads
Cw_vdd vdd vss 5f
Cw_inp inp vss 5f
Cw_inn inn vss 5f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_pbias pbias vss 5f
Cw_srcp srcp vss 3f
Cw_srcn srcn vss 3f
Cw_tailp tailp vss 2f
Cw_tailn tailn vss 2f
Cw_mid mid vss 3f
.ends lagwell_gm_output
