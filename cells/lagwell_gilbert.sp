* lagwell_gilbert: weak-inversion Gilbert multiplier, pMOS

.subckt lagwell_gilbert vdd vss lp ln wp wn iop ion pbias

* tail
XMtail tail pbias vdd vdd sg13_hv_pmos w=19u l=10u ng=19 ad=9.5p as=9.5p pd=39u ps=39u $ 19 PU, 15.2 nA at 0.8 nA/um (pL10_J1n)

* weight degeneration
* The gates sit at vss so that each stack is a strong-inversion triode resistor of about 3.5 Mohm, whose
* value follows the tail node (set by wcm), not the supply. Bulks stay on the tail well.
XMdegp1 dgp1 vss tail tail sg13_hv_pmos w=0.3u l=10u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ narrowest longest triode, 0.7 Mohm each, 25 nA/um (nearest row pL10_J30n)
XMdegp2 dgp2 vss dgp1 tail sg13_hv_pmos w=0.3u l=10u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ narrowest longest triode, 0.7 Mohm each, 25 nA/um (nearest row pL10_J30n)
XMdegp3 dgp3 vss dgp2 tail sg13_hv_pmos w=0.3u l=10u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ narrowest longest triode, 0.7 Mohm each, 25 nA/um (nearest row pL10_J30n)
XMdegp4 dgp4 vss dgp3 tail sg13_hv_pmos w=0.3u l=10u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ narrowest longest triode, 0.7 Mohm each, 25 nA/um (nearest row pL10_J30n)
XMdegp5 sp vss dgp4 tail sg13_hv_pmos w=0.3u l=10u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ narrowest longest triode, 0.7 Mohm each, 25 nA/um (nearest row pL10_J30n)
XMdegn1 dgn1 vss tail tail sg13_hv_pmos w=0.3u l=10u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ narrowest longest triode, 0.7 Mohm each, 25 nA/um (nearest row pL10_J30n)
XMdegn2 dgn2 vss dgn1 tail sg13_hv_pmos w=0.3u l=10u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ narrowest longest triode, 0.7 Mohm each, 25 nA/um (nearest row pL10_J30n)
XMdegn3 dgn3 vss dgn2 tail sg13_hv_pmos w=0.3u l=10u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ narrowest longest triode, 0.7 Mohm each, 25 nA/um (nearest row pL10_J30n)
XMdegn4 dgn4 vss dgn3 tail sg13_hv_pmos w=0.3u l=10u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ narrowest longest triode, 0.7 Mohm each, 25 nA/um (nearest row pL10_J30n)
XMdegn5 sn vss dgn4 tail sg13_hv_pmos w=0.3u l=10u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ narrowest longest triode, 0.7 Mohm each, 25 nA/um (nearest row pL10_J30n)

* weight pair
XMwp qa wp sp tail sg13_hv_pmos w=10u l=10u ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker and matching, 0.76 nA/um (pL10_J1n)
XMwn qb wn sn tail sg13_hv_pmos w=10u l=10u ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker and matching, 0.76 nA/um (pL10_J1n)

* Laguerre quad
* Each quad pair has its own well on its common source, so the output sign is set by wiring alone.
XMqa1 iop lp qa qa sg13_hv_pmos w=10u l=10u ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker, 0.38 nA/um deep weak inversion (pL10_J300p)
XMqa2 ion ln qa qa sg13_hv_pmos w=10u l=10u ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker, 0.38 nA/um deep weak inversion (pL10_J300p)
XMqb1 ion lp qb qb sg13_hv_pmos w=10u l=10u ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker, 0.38 nA/um deep weak inversion (pL10_J300p)
XMqb2 iop ln qb qb sg13_hv_pmos w=10u l=10u ad=5p as=5p pd=21u ps=21u $ 100 um2 for flicker, 0.38 nA/um deep weak inversion (pL10_J300p)

* wire loads
Cw_vdd vdd vss 5f
Cw_lp lp vss 5f
Cw_ln ln vss 5f
Cw_wp wp vss 5f
Cw_wn wn vss 5f
Cw_iop iop vss 5f
Cw_ion ion vss 5f
Cw_pbias pbias vss 5f
Cw_tail tail vss 2f
Cw_sp sp vss 2f
Cw_sn sn vss 2f
Cw_qa qa vss 2f
Cw_qb qb vss 2f
Cw_dgp1 dgp1 vss 2f
Cw_dgp2 dgp2 vss 2f
Cw_dgp3 dgp3 vss 2f
Cw_dgp4 dgp4 vss 2f
Cw_dgn1 dgn1 vss 2f
Cw_dgn2 dgn2 vss 2f
Cw_dgn3 dgn3 vss 2f
Cw_dgn4 dgn4 vss 2f

.ends lagwell_gilbert
