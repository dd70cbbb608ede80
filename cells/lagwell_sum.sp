* lagwell_sum: diode summing load with bleeders

.subckt lagwell_sum vdd vss outp outn nbias

* diode loads
XMdiodep outp outp vss vss sg13_hv_nmos w=4u l=5u ad=2p as=2p pd=9u ps=9u $ 10.4 nA for about 300 nS, small gate area for the 50 kHz pole, 2.6 nA/um (nL5_J3n)
XMdioden outn outn vss vss sg13_hv_nmos w=4u l=5u ad=2p as=2p pd=9u ps=9u $ 10.4 nA for about 300 nS, small gate area for the 50 kHz pole, 2.6 nA/um (nL5_J3n)

* bleeders
XMbleedp outp nbias vss vss sg13_hv_nmos w=17u l=10u ng=17 ad=3.38p as=3.38p pd=24.76u ps=24.76u $ 17 NU take 13.6 of the Gilbert cells' 24 nA, 0.8 nA/um (nL10_W1_J1n)
XMbleedn outn nbias vss vss sg13_hv_nmos w=17u l=10u ng=17 ad=3.38p as=3.38p pd=24.76u ps=24.76u $ 17 NU take 13.6 of the Gilbert cells' 24 nA, 0.8 nA/um (nL10_W1_J1n)

* wire loads
Cw_vdd vdd vss 5f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_nbias nbias vss 5f

.ends lagwell_sum
