* lagwell_sum: diode summing load with bleeders

.subckt lagwell_sum vdd vss outp outn nbias

* diode loads
XMdiodep outp outp vss vss sg13_hv_nmos w=4u l=5u ad=2p as=2p pd=9u ps=9u $ 9.2 nA for 250 nS, small gate area for the 50 kHz pole, 2.3 nA/um (nL5_J3n)
XMdioden outn outn vss vss sg13_hv_nmos w=4u l=5u ad=2p as=2p pd=9u ps=9u $ 9.2 nA for 250 nS, small gate area for the 50 kHz pole, 2.3 nA/um (nL5_J3n)

* bleeders
XMbleedp outp nbias vss vss sg13_hv_nmos w=17u l=10u ng=17 ad=8.5p as=8.5p pd=35u ps=35u $ 17 NU take 13.6 of 22.8 nA, 0.8 nA/um (nL10_J1n)
XMbleedn outn nbias vss vss sg13_hv_nmos w=17u l=10u ng=17 ad=8.5p as=8.5p pd=35u ps=35u $ 17 NU take 13.6 of 22.8 nA, 0.8 nA/um (nL10_J1n)

* wire loads
Cw_vdd vdd vss 5f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_nbias nbias vss 5f

.ends lagwell_sum
