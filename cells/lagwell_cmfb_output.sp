* lagwell_cmfb_output: common-mode feedback amplifier for the all-pass output nodes
.subckt lagwell_cmfb_output vdd vss outp outn vcm ctl pbias nbias

* tail sources
XMtailp tailp pbias vdd vdd sg13_hv_pmos w=3u l=10u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u $ three PU, 2.4 nA (pL10_W1_J1n)
XMtailn tailn pbias vdd vdd sg13_hv_pmos w=3u l=10u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u $ three PU, 2.4 nA (pL10_W1_J1n)

* sense pairs
* Small sense gates, because the output node is held to 60 kHz. Their offset only moves the
* output common mode.
XMsensep vss outp tailp tailp sg13_hv_pmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 20 um2 of gate on the wide-band node, 0.6 nA/um (pL10_J1n)
XMrefp ctl vcm tailp tailp sg13_hv_pmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches its sense device (pL10_J1n)
XMsensen vss outn tailn tailn sg13_hv_pmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 20 um2 of gate on the wide-band node, 0.6 nA/um (pL10_J1n)
XMrefn ctl vcm tailn tailn sg13_hv_pmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches its sense device (pL10_J1n)

* control diode
XMdiode ctl ctl vss vss sg13_hv_nmos w=3u l=10u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u $ three NU at 2.4 nA, mirrors 3:6 into each controlled sink (nL10_W1_J1n)

* well capacitance
* Each sense pair shares one n-well on its tail node, about 10 um x 14 um with 48 um of edge
* (kit's ddnwpsub diode, 0.041 fF/um2 and 0.36 fF/um at 1 V).
Cwell_p tailp vss 23f
Cwell_n tailn vss 23f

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
.ends lagwell_cmfb_output
