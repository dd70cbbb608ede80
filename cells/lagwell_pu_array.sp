* lagwell_pu_array: one PU of current from 64 unit fingers, 8 in parallel at each of 8 levels
.subckt lagwell_pu_array d g s b

* Each level is one 8-finger device. The kit draws a device's Vt offset over its whole gate area,
* so a level matches eight separate fingers and the array's Vt sigma is an eighth of one finger's.
XMrow1 r1 g s b sg13_hv_pmos w=8u l=10u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ eight 1 um fingers, 0.1 nA each (pL10_W1_J100p)
XMrow2 r2 g r1 b sg13_hv_pmos w=8u l=10u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ eight 1 um fingers, 0.1 nA each (pL10_W1_J100p)
XMrow3 r3 g r2 b sg13_hv_pmos w=8u l=10u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ eight 1 um fingers, 0.1 nA each (pL10_W1_J100p)
XMrow4 r4 g r3 b sg13_hv_pmos w=8u l=10u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ eight 1 um fingers, 0.1 nA each (pL10_W1_J100p)
XMrow5 r5 g r4 b sg13_hv_pmos w=8u l=10u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ eight 1 um fingers, 0.1 nA each (pL10_W1_J100p)
XMrow6 r6 g r5 b sg13_hv_pmos w=8u l=10u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ eight 1 um fingers, 0.1 nA each (pL10_W1_J100p)
XMrow7 r7 g r6 b sg13_hv_pmos w=8u l=10u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ eight 1 um fingers, 0.1 nA each (pL10_W1_J100p)
XMrow8 d g r7 b sg13_hv_pmos w=8u l=10u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ eight 1 um fingers, 0.1 nA each (pL10_W1_J100p)

* wire loads, to the well
* The level nodes are shared diffusion and a short strap.
Cw_d d b 3f
Cw_g g b 3f
.ends lagwell_pu_array
