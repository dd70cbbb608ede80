* lagwell_ap: gm-C all-pass section, (p - s)/(p + s)
.subckt lagwell_ap vdd vss inp inn outp outn pbias nbias vcm

* lowpass core, gain 2
xgm1a vdd vss inp inn corep coren pbias lagwell_gm
xgm1b vdd vss inp inn corep coren pbias lagwell_gm
xgm2 vdd vss coren corep corep coren pbias lagwell_gm_feedback

* core sinks
xsinkp1 corep nbias vss vss lagwell_nu_array $ first of two fixed NU of the 2.4 nA node current, 16 fingers against offset (nL10_W1_J300p)
xsinkp2 corep nbias vss vss lagwell_nu_array $ second of two fixed NU of the 2.4 nA node current (nL10_W1_J300p)
xsinkn1 coren nbias vss vss lagwell_nu_array $ first of two fixed NU of the 2.4 nA node current, 16 fingers against offset (nL10_W1_J300p)
xsinkn2 coren nbias vss vss lagwell_nu_array $ second of two fixed NU of the 2.4 nA node current (nL10_W1_J300p)
xctlp corep cmctl vss vss lagwell_nu_array $ one NU on the CMFB diode, same loop gain as the lowpass (nL10_W1_J300p)
xctln coren cmctl vss vss lagwell_nu_array $ one NU on the CMFB diode, same loop gain as the lowpass (nL10_W1_J300p)

* common-mode loop
xcmfb vdd vss corep coren vcm cmctl pbias nbias lagwell_cmfb

* dummy gates
* The lowpass output also drives the next section's two gm1 cells, so the core node carries two idle
* copies to keep both section poles equal. Their drains go to vss and they cost 3.2 nA.
xdummya vdd vss corep coren vss vss pbias lagwell_gm
xdummyb vdd vss corep coren vss vss pbias lagwell_gm

* Cd, two 6 pF halves in opposite polarity
XCa1 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCa2 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCa3 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCa4 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCa5 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCa6 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb1 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb2 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb3 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb4 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb5 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb6 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass

* plate parasitics, 667 um2 a unit
Cpt_a1 corep vss 13.3f
Cpb_a1 coren vss 40f
Cpt_a2 corep vss 13.3f
Cpb_a2 coren vss 40f
Cpt_a3 corep vss 13.3f
Cpb_a3 coren vss 40f
Cpt_a4 corep vss 13.3f
Cpb_a4 coren vss 40f
Cpt_a5 corep vss 13.3f
Cpb_a5 coren vss 40f
Cpt_a6 corep vss 13.3f
Cpb_a6 coren vss 40f
Cpt_b1 coren vss 13.3f
Cpb_b1 corep vss 40f
Cpt_b2 coren vss 13.3f
Cpb_b2 corep vss 40f
Cpt_b3 coren vss 13.3f
Cpb_b3 corep vss 40f
Cpt_b4 coren vss 13.3f
Cpb_b4 corep vss 40f
Cpt_b5 coren vss 13.3f
Cpb_b5 corep vss 40f
Cpt_b6 coren vss 13.3f
Cpb_b6 corep vss 40f

* output stage
* Three equal stages: gm3 from the core, gm5 from the section input with its inputs swapped, and gm4
* with its inputs on its own outputs as the load. The output is then (gm3 core - gm5 in)/gm4, a
* ratio of like stages, and the output nodes' DC current goes to the sinks below.
xgm3 vdd vss corep coren outp outn pbias lagwell_gm_output
xgm5 vdd vss inn inp outp outn pbias lagwell_gm_output
xgm4 vdd vss outn outp outp outn pbias lagwell_gm_output

* output sinks
* Three 42 PU tails feed each output node, 100.8 nA. The fixed sink takes all but 6 NU, and the
* output loop sets the rest, so it can cover 4.8 nA of tail-to-sink imbalance either way.
XMosinkp outp nbias vss vss sg13_hv_nmos w=120u l=10u ng=120 ad=22.8p as=23.1p pd=165.6u ps=168.2u $ 120 NU, 96 nA, 0.6 % current sigma (nL10_W1_J1n)
XMosinkn outn nbias vss vss sg13_hv_nmos w=120u l=10u ng=120 ad=22.8p as=23.1p pd=165.6u ps=168.2u $ 120 NU, 96 nA, 0.6 % current sigma (nL10_W1_J1n)
XMoctlp outp octl vss vss sg13_hv_nmos w=6u l=10u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.9u $ 6 NU on the output loop's diode, 4.8 nA at balance (nL10_W1_J1n)
XMoctln outn octl vss vss sg13_hv_nmos w=6u l=10u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.9u $ 6 NU on the output loop's diode, 4.8 nA at balance (nL10_W1_J1n)

* output common-mode loop
xocmfb vdd vss outp outn vcm octl pbias nbias lagwell_cmfb_output

* wire loads
Cw_vdd vdd vss 5f
Cw_inp inp vss 5f
Cw_inn inn vss 5f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_pbias pbias vss 5f
Cw_nbias nbias vss 5f
Cw_vcm vcm vss 5f
Cw_corep corep vss 2f
Cw_coren coren vss 2f
Cw_cmctl cmctl vss 2f
Cw_octl octl vss 2f
.ends lagwell_ap
