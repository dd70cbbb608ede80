* lagwell_gilbert: weak-inversion Gilbert multiplier, pMOS

.subckt lagwell_gilbert vdd vss lp ln wp wn iop ion pbias

* tails
XMtailp sp pbias vdd vdd sg13_hv_pmos w=10u l=10u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u $ 10 PU, 8 nA (pL10_W1_J1n)
XMtailn sn pbias vdd vdd sg13_hv_pmos w=10u l=10u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u $ 10 PU, 8 nA (pL10_W1_J1n)

* weight pair
XMwp qa wp sp sp sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 100 um2 for flicker and matching, 0.8 nA/um (pL10_J1n)
XMwn qb wn sn sn sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 100 um2 for flicker and matching, 0.8 nA/um (pL10_J1n)

* weight degeneration
* Weak-inversion triode halves between the pair's sources, gated from wp and wn and split as in
* the gm cell. Each half sits at the pair's own VSG, so its conductance is a fixed multiple of
* the pair's gm whatever the weights' common mode, and the weight gain is set by geometry.
XMdegp mid wp sp sp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ own-input half of W/L = 1.27 for m near 0.5, triode at zero VDS (pL5_J100p)
XMdegpx mid wn sp sp sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ opposite-input half, for linearity (pL5_J100p)
XMdegn mid wn sn sn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ own-input half, triode at zero VDS (pL5_J100p)
XMdegnx mid wp sn sn sg13_hv_pmos w=2.5u l=3.95u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ opposite-input half, for linearity (pL5_J100p)

* Laguerre quad
* Each quad pair has its own well on its common source, so the output sign is set by wiring alone.
XMqa1 iop lp qa qa sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 100 um2 for flicker, 0.4 nA/um deep weak inversion (pL10_J300p)
XMqa2 ion ln qa qa sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 100 um2 for flicker, 0.4 nA/um deep weak inversion (pL10_J300p)
XMqb1 ion lp qb qb sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 100 um2 for flicker, 0.4 nA/um deep weak inversion (pL10_J300p)
XMqb2 iop ln qb qb sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 100 um2 for flicker, 0.4 nA/um deep weak inversion (pL10_J300p)

* well estimates, 0.041 fF/um2 and 0.36 fF/um
* Weight side: one pair device and its two halves in an 11.2 x 22 um well. Quad pair: two
* devices in a 22.2 x 11.9 um well.
Cwell_sp sp vss 34f
Cwell_sn sn vss 34f
Cwell_qa qa vss 35f
Cwell_qb qb vss 35f

* wire loads
Cw_vdd vdd vss 5f
Cw_lp lp vss 5f
Cw_ln ln vss 5f
Cw_wp wp vss 5f
Cw_wn wn vss 5f
Cw_iop iop vss 5f
Cw_ion ion vss 5f
Cw_pbias pbias vss 5f
Cw_sp sp vss 2f
Cw_sn sn vss 2f
Cw_qa qa vss 2f
Cw_qb qb vss 2f
Cw_mid mid vss 2f

.ends lagwell_gilbert
