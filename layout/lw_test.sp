* lw_test: LVS test cell of the drawn core pieces (layout/core_gds.py), a small gm stage
* Junction values: 0.34 um end diffusions, 0.38 um shared diffusions split between their two fingers.
.subckt lw_test vdd vss pbias nbias inp inn outp outn

* PU tail, four parallel strings of four unit fingers in series
XMt1a t1a pbias vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ PU unit, tail string 1 (pL10_W1_J1n)
XMt1b t1b pbias t1a vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ PU unit, tail string 1 (pL10_W1_J1n)
XMt1c t1c pbias t1b vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ PU unit, tail string 1 (pL10_W1_J1n)
XMt1d src pbias t1c vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ PU unit, tail string 1 (pL10_W1_J1n)
XMt2a t2a pbias vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ PU unit, tail string 2 (pL10_W1_J1n)
XMt2b t2b pbias t2a vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ PU unit, tail string 2 (pL10_W1_J1n)
XMt2c t2c pbias t2b vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ PU unit, tail string 2 (pL10_W1_J1n)
XMt2d src pbias t2c vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ PU unit, tail string 2 (pL10_W1_J1n)
XMt3a t3a pbias vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ PU unit, tail string 3 (pL10_W1_J1n)
XMt3b t3b pbias t3a vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ PU unit, tail string 3 (pL10_W1_J1n)
XMt3c t3c pbias t3b vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ PU unit, tail string 3 (pL10_W1_J1n)
XMt3d src pbias t3c vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ PU unit, tail string 3 (pL10_W1_J1n)
XMt4a t4a pbias vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ PU unit, tail string 4 (pL10_W1_J1n)
XMt4b t4b pbias t4a vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ PU unit, tail string 4 (pL10_W1_J1n)
XMt4c t4c pbias t4b vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ PU unit, tail string 4 (pL10_W1_J1n)
XMt4d src pbias t4c vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ PU unit, tail string 4 (pL10_W1_J1n)

* input pair, each in its own well on the shared source
XMinp outn inp src src sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 100 um2 signal device as in lagwell_gm (pL10_J100p)
XMinn outp inn src src sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 100 um2 signal device as in lagwell_gm (pL10_J100p)

* NU sinks, two strings of four unit fingers a side, interleaved ABBA (A on outp)
XMa1a a1a nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ NU unit, outp string 1 (nL10_W1_J1n)
XMa1b a1b nbias a1a vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ NU unit, outp string 1 (nL10_W1_J1n)
XMa1c a1c nbias a1b vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ NU unit, outp string 1 (nL10_W1_J1n)
XMa1d outp nbias a1c vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ NU unit, outp string 1 (nL10_W1_J1n)
XMa2a a2a nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ NU unit, outp string 2 (nL10_W1_J1n)
XMa2b a2b nbias a2a vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ NU unit, outp string 2 (nL10_W1_J1n)
XMa2c a2c nbias a2b vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ NU unit, outp string 2 (nL10_W1_J1n)
XMa2d outp nbias a2c vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ NU unit, outp string 2 (nL10_W1_J1n)
XMb1a b1a nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ NU unit, outn string 1 (nL10_W1_J1n)
XMb1b b1b nbias b1a vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ NU unit, outn string 1 (nL10_W1_J1n)
XMb1c b1c nbias b1b vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ NU unit, outn string 1 (nL10_W1_J1n)
XMb1d outn nbias b1c vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ NU unit, outn string 1 (nL10_W1_J1n)
XMb2a b2a nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ NU unit, outn string 2 (nL10_W1_J1n)
XMb2b b2b nbias b2a vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ NU unit, outn string 2 (nL10_W1_J1n)
XMb2c b2c nbias b2b vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ NU unit, outn string 2 (nL10_W1_J1n)
XMb2d outn nbias b2c vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ NU unit, outn string 2 (nL10_W1_J1n)

* Cd, one 1 pF unit a half in opposite polarity (top plate first)
XCa outn outp cap_cmim w=25.82u l=25.82u $ half A, bottom plate on outp
XCb outp outn cap_cmim w=25.82u l=25.82u $ half B, bottom plate on outn
.ends lw_test
