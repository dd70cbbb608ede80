* lagwell_ap: gm-C all-pass section, (p - s)/(p + s)
.subckt lagwell_ap vdd vss inp inn outp outn pbias nbias vcm

* lowpass core, gain 2
xgm1a vdd vss inp inn corep coren pbias lagwell_gm
xgm1b vdd vss inp inn corep coren pbias lagwell_gm
xgm2 vdd vss coren corep corep coren pbias lagwell_gm

* core sinks
XMsinkp corep nbias vss vss sg13_hv_nmos w=2u l=10u ng=2 ad=1p as=1p pd=5u ps=5u $ two NU units, fixed part of the 2.4 nA node current (nL10_J1n)
XMsinkn coren nbias vss vss sg13_hv_nmos w=2u l=10u ng=2 ad=1p as=1p pd=5u ps=5u $ two NU units, fixed part of the 2.4 nA node current (nL10_J1n)
XMctlp corep cmctl vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ one NU unit on the CMFB diode, same loop gain as the lowpass (nL10_J1n)
XMctln coren cmctl vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ one NU unit on the CMFB diode, same loop gain as the lowpass (nL10_J1n)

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

* gm3 from the core
XMtail3p src3p pbias vdd vdd sg13_hv_pmos w=27u l=10u ng=27 ad=13.5p as=13.5p pd=55u ps=55u $ 27 PU units, 1.5 times the tail of an undegenerated pair at this gm (pL10_J1n)
XMtail3n src3n pbias vdd vdd sg13_hv_pmos w=27u l=10u ng=27 ad=13.5p as=13.5p pd=55u ps=55u $ 27 PU units, 1.5 times the tail of an undegenerated pair at this gm (pL10_J1n)
XMin3p outn corep src3p src3p sg13_hv_pmos w=20u l=5u ng=2 ad=10p as=10p pd=41u ps=41u $ 100 um2, 1.1 nA/um weak inversion (pL5_J1n)
XMin3n outp coren src3n src3n sg13_hv_pmos w=20u l=5u ng=2 ad=10p as=10p pd=41u ps=41u $ 100 um2, 1.1 nA/um weak inversion (pL5_J1n)
XMdeg3p mid3 corep src3p src3p sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ triode at zero VDS, own-input half of W/L = 5 for m = 0.51 (pL5_J1n)
XMdeg3px mid3 coren src3p src3p sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ opposite-input half of W/L = 5, split as in the gm cell for linearity (pL5_J1n)
XMdeg3n mid3 coren src3n src3n sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ triode at zero VDS, own-input half of W/L = 5 for m = 0.51 (pL5_J1n)
XMdeg3nx mid3 corep src3n src3n sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ opposite-input half of W/L = 5, split as in the gm cell for linearity (pL5_J1n)

* gm5 from the section input, inverted
XMtail5p src5p pbias vdd vdd sg13_hv_pmos w=27u l=10u ng=27 ad=13.5p as=13.5p pd=55u ps=55u $ 27 PU units, 1.5 times the tail of an undegenerated pair at this gm (pL10_J1n)
XMtail5n src5n pbias vdd vdd sg13_hv_pmos w=27u l=10u ng=27 ad=13.5p as=13.5p pd=55u ps=55u $ 27 PU units, 1.5 times the tail of an undegenerated pair at this gm (pL10_J1n)
XMin5p outp inp src5p src5p sg13_hv_pmos w=20u l=5u ng=2 ad=10p as=10p pd=41u ps=41u $ 100 um2, 1.1 nA/um weak inversion (pL5_J1n)
XMin5n outn inn src5n src5n sg13_hv_pmos w=20u l=5u ng=2 ad=10p as=10p pd=41u ps=41u $ 100 um2, 1.1 nA/um weak inversion (pL5_J1n)
XMdeg5p mid5 inp src5p src5p sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ triode at zero VDS, own-input half of W/L = 5 for m = 0.51 (pL5_J1n)
XMdeg5px mid5 inn src5p src5p sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ opposite-input half of W/L = 5, split as in the gm cell for linearity (pL5_J1n)
XMdeg5n mid5 inn src5n src5n sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ triode at zero VDS, own-input half of W/L = 5 for m = 0.51 (pL5_J1n)
XMdeg5nx mid5 inp src5n src5n sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ opposite-input half of W/L = 5, split as in the gm cell for linearity (pL5_J1n)

* gm4 diode loads and bleeders
* The bleeder count was tuned in simulation, because the pMOS pairs' slope factor is above the diode's.
XMloadp outp outp vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ vcm replica device at 16 I_U, 345 nS for 50 kHz into 1.1 pF (nL10_J1n)
XMloadn outn outn vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ vcm replica device at 16 I_U, 345 nS for 50 kHz into 1.1 pF (nL10_J1n)
XMbleedp outp nbias vss vss sg13_hv_nmos w=38u l=10u ng=38 ad=19p as=19p pd=77u ps=77u $ 38 NU units leave 16 I_U of 54 in the diode for gm4 = gm3 (nL10_J1n)
XMbleedn outn nbias vss vss sg13_hv_nmos w=38u l=10u ng=38 ad=19p as=19p pd=77u ps=77u $ 38 NU units leave 16 I_U of 54 in the diode for gm4 = gm3 (nL10_J1n)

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
Cw_src3p src3p vss 2f
Cw_src3n src3n vss 2f
Cw_mid3 mid3 vss 2f
Cw_src5p src5p vss 2f
Cw_src5n src5n vss 2f
Cw_mid5 mid5 vss 2f
.ends lagwell_ap
