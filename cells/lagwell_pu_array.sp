* lagwell_pu_array: one PU of current from 16 unit fingers, 4 in parallel at each of 4 levels
.subckt lagwell_pu_array d g s b

* Every finger is its own instance, so each takes its own mismatch draw. The four strings share their
* level nodes r1 to r3, because separate strings made the channel's matrix factor 40 times slower.
* End diffusions are z1 = 0.34 um long, shared ones z2 = 0.38 um, split between the two fingers.
XMa1 r1 g s b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMa2 r2 g r1 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMa3 r3 g r2 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMa4 d g r3 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMb1 r1 g s b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMb2 r2 g r1 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMb3 r3 g r2 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMb4 d g r3 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMc1 r1 g s b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMc2 r2 g r1 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMc3 r3 g r2 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMc4 d g r3 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMd1 r1 g s b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMd2 r2 g r1 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMd3 r3 g r2 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)
XMd4 d g r3 b sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u $ 16 fingers quarter the unit's Vt sigma, 0.2 nA a string (pL10_W1_J300p)

* wire loads, to the well
* The level nodes are shared diffusion and a short strap.
Cw_d d b 3f
Cw_g g b 3f
.ends lagwell_pu_array
