* lagwell_cmfb: common-mode feedback amplifier for the integrating nodes
.subckt lagwell_cmfb vdd vss outp outn vcm ctl pbias nbias

* tail sources
XMtailp tailp pbias vdd vdd sg13_hv_pmos w=2u l=10u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two PU units, 1.6 nA (pL10_W1_J1n)
XMtailn tailn pbias vdd vdd sg13_hv_pmos w=2u l=10u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two PU units, 1.6 nA (pL10_W1_J1n)

* sense pairs
* Each output has its own pair against vcm, so the sense draws no current from the integrating nodes.
XMsensep vss outp tailp tailp sg13_hv_pmos w=5u l=10u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ small gate load on Cd, 0.16 nA/um weak inversion (pL10_J100p)
XMrefp ctl vcm tailp tailp sg13_hv_pmos w=5u l=10u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ matches its sense device (pL10_J100p)
XMsensen vss outn tailn tailn sg13_hv_pmos w=5u l=10u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ small gate load on Cd, 0.16 nA/um weak inversion (pL10_J100p)
XMrefn ctl vcm tailn tailn sg13_hv_pmos w=5u l=10u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ matches its sense device (pL10_J100p)

* control diode
XMdiode ctl ctl vss vss sg13_hv_nmos w=2u l=10u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two NU units, mirrors 2:1 into each controlled sink (nL10_W1_J1n)

* well capacitance
* Each sense pair shares one n-well on its tail node, about 14 um x 14 um with 56 um of edge
* (kit's ddnwpsub diode, 0.041 fF/um2 and 0.36 fF/um at 1 V).
Cwell_p tailp vss 28f
Cwell_n tailn vss 28f

* wire loads
Cw_vdd vdd vss 5f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_vcm vcm vss 5f
Cw_ctl ctl vss 5f
Cw_pbias pbias vss 5f
Cw_nbias nbias vss 5f
Cw_tailp tailp vss 2f
Cw_tailn tailn vss 2f
.ends lagwell_cmfb
