* lagwell_lp: gm-C lowpass section, L0
.subckt lagwell_lp vdd vss inp inn outp outn pbias nbias vcm

* transconductors
xgm1 vdd vss inp inn outp outn pbias lagwell_gm
xgm2 vdd vss outn outp outp outn pbias lagwell_gm_feedback

* integrating-node sinks
xsinkp outp nbias vss vss lagwell_nu_array $ one NU, fixed half of the 1.6 nA node current, 16 fingers against offset (nL10_W1_J300p)
xsinkn outn nbias vss vss lagwell_nu_array $ one NU, fixed half of the 1.6 nA node current, 16 fingers against offset (nL10_W1_J300p)
xctlp outp cmctl vss vss lagwell_nu_array $ one NU on the CMFB diode, controlled half (nL10_W1_J300p)
xctln outn cmctl vss vss lagwell_nu_array $ one NU on the CMFB diode, controlled half (nL10_W1_J300p)

* common-mode loop
xcmfb vdd vss outp outn vcm cmctl pbias nbias lagwell_cmfb

* Cd, two 6 pF halves in opposite polarity
* Each half puts its bottom plates on the other node, so both nodes carry the same plate load.
XCa1 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCa2 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCa3 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCa4 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCa5 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCa6 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb1 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb2 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb3 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb4 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb5 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb6 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner

* plate parasitics, 667 um2 a unit
Cpt_a1 outp vss 13.3f
Cpb_a1 outn vss 40f
Cpt_a2 outp vss 13.3f
Cpb_a2 outn vss 40f
Cpt_a3 outp vss 13.3f
Cpb_a3 outn vss 40f
Cpt_a4 outp vss 13.3f
Cpb_a4 outn vss 40f
Cpt_a5 outp vss 13.3f
Cpb_a5 outn vss 40f
Cpt_a6 outp vss 13.3f
Cpb_a6 outn vss 40f
Cpt_b1 outn vss 13.3f
Cpb_b1 outp vss 40f
Cpt_b2 outn vss 13.3f
Cpb_b2 outp vss 40f
Cpt_b3 outn vss 13.3f
Cpb_b3 outp vss 40f
Cpt_b4 outn vss 13.3f
Cpb_b4 outp vss 40f
Cpt_b5 outn vss 13.3f
Cpb_b5 outp vss 40f
Cpt_b6 outn vss 13.3f
Cpb_b6 outp vss 40f

* wire loads
Cw_vdd vdd vss 5f
Cw_inp inp vss 5f
Cw_inn inn vss 5f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_pbias pbias vss 5f
Cw_nbias nbias vss 5f
Cw_vcm vcm vss 5f
Cw_cmctl cmctl vss 2f
.ends lagwell_lp
