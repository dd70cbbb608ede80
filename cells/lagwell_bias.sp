* Lagwell bias: weak-inversion beta multiplier, K = 8, trimmed rppd string

.subckt lagwell_bias vdd vss trim4 trim3 trim2 trim1 trim0 pbias nbias vcm wcm

* string geometry
* Retune the whole string with tap0_length alone: every tap keeps its 1.02 step.
* end_length is the length worth of two rppd heads (about 140 ohm), taken off each piece
* so that the head resistance does not bend the geometric steps.
.param tap0_length = 1697u
.param end_length = 0.28u

* K pair and mirror
XMunit nbias nbias vss vss sg13_hv_nmos w=50u l=10u ng=50 ad=9.5p as=9.8p pd=69u ps=71.6u $ 50 NU so nbias is the NU gate, 0.8 nA/um weak inversion, 500 um2 for the K pair offset (nL10_W1_J1n)
XMcascode pbias keep2 kdrain vss sg13_hv_nmos w=20u l=5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u $ gate on the keeper's lower tap, which is there before the loop closes; holds XMwide's drain near XMunit's (nL5_J3n)
XMwide kdrain nbias ksource vss sg13_hv_nmos w=400u l=10u ng=400 ad=76p as=76.3p pd=552u ps=554.6u $ K = 8 copies of XMunit, bulk at vss so V_R = UT ln 8 without n (nL10_W1_J100p)
XMmirror nbias pbias vdd vdd sg13_hv_pmos w=50u l=10u ng=50 ad=9.5p as=9.8p pd=69u ps=71.6u $ 50 PU so pbias is the PU gate, gm/gds 11,000 keeps the branch ratio within 0.4 % (pL10_W1_J1n)
XMpbias pbias pbias vdd vdd sg13_hv_pmos w=50u l=10u ng=50 ad=9.5p as=9.8p pd=69u ps=71.6u $ pbias diode, matched to XMmirror (pL10_W1_J1n)

* common-mode legs
XMvcm_source vcm pbias vdd vdd sg13_hv_pmos w=14u l=10u ng=14 ad=2.66p as=2.96p pd=19.32u ps=21.92u $ 14 PU, 11.2 nA (pL10_W1_J1n)
XMvcm vcm vcm vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ replica of the all-pass output diode at 1.1 nA/um (nL10_J1n)
XMwcm_source wcm pbias vdd vdd sg13_hv_pmos w=14u l=10u ng=14 ad=2.66p as=2.96p pd=19.32u ps=21.92u $ 14 PU, 11.2 nA (pL10_W1_J1n)
XMwcm vcm_copy vcm_copy wcm wcm sg13_hv_pmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ weight pair replica, well on its source, 1.1 nA/um (pL10_J1n)
XMvcm_copy vcm_copy vcm_copy vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ copy of XMvcm so wcm sits one VSG above vcm (nL10_J1n)
* well estimate: 11.2 x 11.9 um, 0.041 fF/um2 and 0.36 fF/um
Cwell_wcm wcm vss 22f

* start-up
* XMinject copies the top keeper diode at 400 times its W/L and injects from vdd into nbias
* while wake is high, and XMbypass shorts the string meanwhile, so the K branch pulls pbias
* down with several times the injection. XMsense copies the pbias diode, whose current only the
* closed K branch supplies, and its mirror pulls wake down against XMpull's copy of the keeper.
* Once the mirror wins, run rises and XMhold_switch doubles the mirror's pull-down, so the
* start-up comes back only when the pbias current falls below half its release level.
XMinject inject keep1 vdd vdd sg13_hv_pmos w=6u l=10u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u $ 400 times the keeper's W/L, about 0.14 uA at ss_0C_2v5 and 1 uA at typical while on (pL10_W1_J100n)
XMinject_switch nbias wake inject vss sg13_hv_nmos w=2u l=10u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ nMOS, so that once off its gate sits below nbias and no well at vdd meets nbias; a pMOS here leaked 9 pA of GIDL into nbias at ff_70C_3v6 (nL10_W1_J100n)
XMbypass ksource wake vss vss sg13_hv_nmos w=1u l=5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shorts the string while wake is high, so the K branch pulls pbias with eight times the injection (nL5_W1_J1u)
XMsense sense pbias vdd vdd sg13_hv_pmos w=2u l=10u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ 2 PU copy of the pbias diode, 1.6 nA (pL10_W1_J1n)
XMsense_diode sense sense vss vss sg13_hv_nmos w=2u l=10u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ 2 NU (nL10_W1_J1n)
XMsense_mirror wake sense vss vss sg13_hv_nmos w=8u l=10u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ four times the diode, releases at a pbias current of about 6 times XMpull's (nL10_W1_J1n)
XMhold hold sense vss vss sg13_hv_nmos w=8u l=10u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ the same again once released, for the hysteresis (nL10_W1_J1n)
XMhold_switch wake run hold vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch, on at VGS near vdd (nL1_W1_J1n)
XMrun_up run wake vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long, so the inverter draws little while wake passes mid-rail (pL10_W1_J1u)
XMrun_down run wake vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long, as XMrun_up (nL10_W1_J1u)
* wake sits on a cap to vdd, so it rises with the supply and every ramp or dip starts with the
* injection on.
XCwake wake vdd cap_cmim w=11.55u l=11.55u $ 0.2 pF
* The cap on run slows the snap of the hysteresis. Without it the 100 ms ramp stopped with
* 'timestep too small' at nbias as the start-up released near 1.2 V (ff_70C_3v6).
XCrun run vss cap_cmim w=8.15u l=8.15u $ 0.1 pF
Cpt_wake wake vss 2.7f

* keeper
* Three long pMOS diodes in series across the supply. Each is 20 devices of 0.3 x 10 um in
* series, so it runs in strong inversion at nA and its current moves about 7 times over the
* supply range instead of exponentially. Each diode has its own well on its top node, so no
* diode sees body effect. XMpull copies the top diode.
XMkeep1_1 keep1_1 keep1 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_2 keep1_2 keep1 keep1_1 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_3 keep1_3 keep1 keep1_2 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_4 keep1_4 keep1 keep1_3 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_5 keep1_5 keep1 keep1_4 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_6 keep1_6 keep1 keep1_5 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_7 keep1_7 keep1 keep1_6 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_8 keep1_8 keep1 keep1_7 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_9 keep1_9 keep1 keep1_8 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_10 keep1_10 keep1 keep1_9 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_11 keep1_11 keep1 keep1_10 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_12 keep1_12 keep1 keep1_11 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_13 keep1_13 keep1 keep1_12 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_14 keep1_14 keep1 keep1_13 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_15 keep1_15 keep1 keep1_14 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_16 keep1_16 keep1 keep1_15 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_17 keep1_17 keep1 keep1_16 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_18 keep1_18 keep1 keep1_17 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_19 keep1_19 keep1 keep1_18 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep1_20 keep1 keep1 keep1_19 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_1 keep2_1 keep2 keep1 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_2 keep2_2 keep2 keep2_1 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_3 keep2_3 keep2 keep2_2 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_4 keep2_4 keep2 keep2_3 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_5 keep2_5 keep2 keep2_4 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_6 keep2_6 keep2 keep2_5 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_7 keep2_7 keep2 keep2_6 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_8 keep2_8 keep2 keep2_7 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_9 keep2_9 keep2 keep2_8 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_10 keep2_10 keep2 keep2_9 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_11 keep2_11 keep2 keep2_10 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_12 keep2_12 keep2 keep2_11 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_13 keep2_13 keep2 keep2_12 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_14 keep2_14 keep2 keep2_13 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_15 keep2_15 keep2 keep2_14 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_16 keep2_16 keep2 keep2_15 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_17 keep2_17 keep2 keep2_16 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_18 keep2_18 keep2 keep2_17 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_19 keep2_19 keep2 keep2_18 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep2_20 keep2 keep2 keep2_19 keep1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_1 keep3_1 vss keep2 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_2 keep3_2 vss keep3_1 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_3 keep3_3 vss keep3_2 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_4 keep3_4 vss keep3_3 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_5 keep3_5 vss keep3_4 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_6 keep3_6 vss keep3_5 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_7 keep3_7 vss keep3_6 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_8 keep3_8 vss keep3_7 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_9 keep3_9 vss keep3_8 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_10 keep3_10 vss keep3_9 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_11 keep3_11 vss keep3_10 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_12 keep3_12 vss keep3_11 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_13 keep3_13 vss keep3_12 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_14 keep3_14 vss keep3_13 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_15 keep3_15 vss keep3_14 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_16 keep3_16 vss keep3_15 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_17 keep3_17 vss keep3_16 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_18 keep3_18 vss keep3_17 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_19 keep3_19 vss keep3_18 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMkeep3_20 vss vss keep3_19 keep2 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, 1 V across the diode at 3 V (nearest row pL10_W1_J100n)
XMpull_1 pull_1 keep1 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_2 pull_2 keep1 pull_1 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_3 pull_3 keep1 pull_2 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_4 pull_4 keep1 pull_3 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_5 pull_5 keep1 pull_4 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_6 pull_6 keep1 pull_5 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_7 pull_7 keep1 pull_6 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_8 pull_8 keep1 pull_7 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_9 pull_9 keep1 pull_8 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_10 pull_10 keep1 pull_9 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_11 pull_11 keep1 pull_10 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_12 pull_12 keep1 pull_11 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_13 pull_13 keep1 pull_12 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_14 pull_14 keep1 pull_13 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_15 pull_15 keep1 pull_14 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_16 pull_16 keep1 pull_15 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_17 pull_17 keep1 pull_16 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_18 pull_18 keep1 pull_17 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_19 pull_19 keep1 pull_18 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
XMpull_20 wake keep1 pull_19 vdd sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one of 20 in series, copy of the top diode (nearest row pL10_W1_J100n)
* Operating points start the keeper near its running levels. Without this, .op of the channel
* at ss_0C_2v5 failed and fell back to an unsettled transient one with the bias nearly off.
.nodeset v(keep1)=1.9 v(keep2)=0.95 v(wake)=0 v(run)=2.5
* well estimate: 5 x 4 array in one 60 x 6.2 um well, 0.041 fF/um2 and 0.36 fF/um
Cwell_keep1 keep1 vss 63f
Cwell_keep2 keep2 vss 63f

* code inverters
XMtrim0_up trim0_bar trim0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ static level, minimum useful size (pL0p5_W1_J10u)
XMtrim0_down trim0_bar trim0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ static level, minimum useful size (nL0p5_W1_J10u)
XMtrim1_up trim1_bar trim1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ static level, minimum useful size (pL0p5_W1_J10u)
XMtrim1_down trim1_bar trim1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ static level, minimum useful size (nL0p5_W1_J10u)
XMtrim2_up trim2_bar trim2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ static level, minimum useful size (pL0p5_W1_J10u)
XMtrim2_down trim2_bar trim2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ static level, minimum useful size (nL0p5_W1_J10u)
XMtrim3_up trim3_bar trim3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ static level, minimum useful size (pL0p5_W1_J10u)
XMtrim3_down trim3_bar trim3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ static level, minimum useful size (nL0p5_W1_J10u)
XMtrim4_up trim4_bar trim4 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ static level, minimum useful size (pL0p5_W1_J10u)
XMtrim4_down trim4_bar trim4 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ static level, minimum useful size (nL0p5_W1_J10u)

* resistor string
XRtap0 tap0 vss vss rppd w=0.5u l={tap0_length-end_length} b=0 $ bottom piece, 0.73 of the code-16 resistance
XRtap1 tap1 tap0 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,0)-end_length} b=0 $ step 1, 2 % of the resistance below it
XRtap2 tap2 tap1 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,1)-end_length} b=0 $ step 2, 2 % of the resistance below it
XRtap3 tap3 tap2 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,2)-end_length} b=0 $ step 3, 2 % of the resistance below it
XRtap4 tap4 tap3 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,3)-end_length} b=0 $ step 4, 2 % of the resistance below it
XRtap5 tap5 tap4 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,4)-end_length} b=0 $ step 5, 2 % of the resistance below it
XRtap6 tap6 tap5 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,5)-end_length} b=0 $ step 6, 2 % of the resistance below it
XRtap7 tap7 tap6 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,6)-end_length} b=0 $ step 7, 2 % of the resistance below it
XRtap8 tap8 tap7 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,7)-end_length} b=0 $ step 8, 2 % of the resistance below it
XRtap9 tap9 tap8 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,8)-end_length} b=0 $ step 9, 2 % of the resistance below it
XRtap10 tap10 tap9 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,9)-end_length} b=0 $ step 10, 2 % of the resistance below it
XRtap11 tap11 tap10 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,10)-end_length} b=0 $ step 11, 2 % of the resistance below it
XRtap12 tap12 tap11 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,11)-end_length} b=0 $ step 12, 2 % of the resistance below it
XRtap13 tap13 tap12 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,12)-end_length} b=0 $ step 13, 2 % of the resistance below it
XRtap14 tap14 tap13 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,13)-end_length} b=0 $ step 14, 2 % of the resistance below it
XRtap15 tap15 tap14 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,14)-end_length} b=0 $ step 15, 2 % of the resistance below it
XRtap16 tap16 tap15 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,15)-end_length} b=0 $ step 16, 2 % of the resistance below it
XRtap17 tap17 tap16 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,16)-end_length} b=0 $ step 17, 2 % of the resistance below it
XRtap18 tap18 tap17 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,17)-end_length} b=0 $ step 18, 2 % of the resistance below it
XRtap19 tap19 tap18 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,18)-end_length} b=0 $ step 19, 2 % of the resistance below it
XRtap20 tap20 tap19 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,19)-end_length} b=0 $ step 20, 2 % of the resistance below it
XRtap21 tap21 tap20 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,20)-end_length} b=0 $ step 21, 2 % of the resistance below it
XRtap22 tap22 tap21 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,21)-end_length} b=0 $ step 22, 2 % of the resistance below it
XRtap23 tap23 tap22 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,22)-end_length} b=0 $ step 23, 2 % of the resistance below it
XRtap24 tap24 tap23 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,23)-end_length} b=0 $ step 24, 2 % of the resistance below it
XRtap25 tap25 tap24 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,24)-end_length} b=0 $ step 25, 2 % of the resistance below it
XRtap26 tap26 tap25 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,25)-end_length} b=0 $ step 26, 2 % of the resistance below it
XRtap27 tap27 tap26 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,26)-end_length} b=0 $ step 27, 2 % of the resistance below it
XRtap28 tap28 tap27 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,27)-end_length} b=0 $ step 28, 2 % of the resistance below it
XRtap29 tap29 tap28 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,28)-end_length} b=0 $ step 29, 2 % of the resistance below it
XRtap30 tap30 tap29 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,29)-end_length} b=0 $ step 30, 2 % of the resistance below it
XRtap31 tap31 tap30 vss rppd w=0.5u l={tap0_length*0.02*pow(1.02,30)-end_length} b=0 $ step 31, 2 % of the resistance below it

* tap mux
* The selected path sits within 60 mV of vss, so the nMOS of each gate carries it;
* five in series add about 1.7 kohm, 0.12 % of R.
XMsel0_0_low_n mux0_0 trim0_bar tap0 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_0_low_p mux0_0 trim0 tap0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_0_high_n mux0_0 trim0 tap1 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_0_high_p mux0_0 trim0_bar tap1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_1_low_n mux0_1 trim0_bar tap2 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_1_low_p mux0_1 trim0 tap2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_1_high_n mux0_1 trim0 tap3 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_1_high_p mux0_1 trim0_bar tap3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_2_low_n mux0_2 trim0_bar tap4 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_2_low_p mux0_2 trim0 tap4 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_2_high_n mux0_2 trim0 tap5 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_2_high_p mux0_2 trim0_bar tap5 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_3_low_n mux0_3 trim0_bar tap6 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_3_low_p mux0_3 trim0 tap6 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_3_high_n mux0_3 trim0 tap7 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_3_high_p mux0_3 trim0_bar tap7 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_4_low_n mux0_4 trim0_bar tap8 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_4_low_p mux0_4 trim0 tap8 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_4_high_n mux0_4 trim0 tap9 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_4_high_p mux0_4 trim0_bar tap9 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_5_low_n mux0_5 trim0_bar tap10 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_5_low_p mux0_5 trim0 tap10 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_5_high_n mux0_5 trim0 tap11 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_5_high_p mux0_5 trim0_bar tap11 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_6_low_n mux0_6 trim0_bar tap12 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_6_low_p mux0_6 trim0 tap12 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_6_high_n mux0_6 trim0 tap13 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_6_high_p mux0_6 trim0_bar tap13 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_7_low_n mux0_7 trim0_bar tap14 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_7_low_p mux0_7 trim0 tap14 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_7_high_n mux0_7 trim0 tap15 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_7_high_p mux0_7 trim0_bar tap15 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_8_low_n mux0_8 trim0_bar tap16 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_8_low_p mux0_8 trim0 tap16 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_8_high_n mux0_8 trim0 tap17 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_8_high_p mux0_8 trim0_bar tap17 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_9_low_n mux0_9 trim0_bar tap18 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_9_low_p mux0_9 trim0 tap18 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_9_high_n mux0_9 trim0 tap19 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_9_high_p mux0_9 trim0_bar tap19 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_10_low_n mux0_10 trim0_bar tap20 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_10_low_p mux0_10 trim0 tap20 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_10_high_n mux0_10 trim0 tap21 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_10_high_p mux0_10 trim0_bar tap21 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_11_low_n mux0_11 trim0_bar tap22 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_11_low_p mux0_11 trim0 tap22 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_11_high_n mux0_11 trim0 tap23 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_11_high_p mux0_11 trim0_bar tap23 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_12_low_n mux0_12 trim0_bar tap24 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_12_low_p mux0_12 trim0 tap24 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_12_high_n mux0_12 trim0 tap25 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_12_high_p mux0_12 trim0_bar tap25 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_13_low_n mux0_13 trim0_bar tap26 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_13_low_p mux0_13 trim0 tap26 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_13_high_n mux0_13 trim0 tap27 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_13_high_p mux0_13 trim0_bar tap27 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_14_low_n mux0_14 trim0_bar tap28 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_14_low_p mux0_14 trim0 tap28 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_14_high_n mux0_14 trim0 tap29 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_14_high_p mux0_14 trim0_bar tap29 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_15_low_n mux0_15 trim0_bar tap30 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_15_low_p mux0_15 trim0 tap30 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel0_15_high_n mux0_15 trim0 tap31 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel0_15_high_p mux0_15 trim0_bar tap31 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_0_low_n mux1_0 trim1_bar mux0_0 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_0_low_p mux1_0 trim1 mux0_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_0_high_n mux1_0 trim1 mux0_1 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_0_high_p mux1_0 trim1_bar mux0_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_1_low_n mux1_1 trim1_bar mux0_2 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_1_low_p mux1_1 trim1 mux0_2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_1_high_n mux1_1 trim1 mux0_3 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_1_high_p mux1_1 trim1_bar mux0_3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_2_low_n mux1_2 trim1_bar mux0_4 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_2_low_p mux1_2 trim1 mux0_4 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_2_high_n mux1_2 trim1 mux0_5 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_2_high_p mux1_2 trim1_bar mux0_5 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_3_low_n mux1_3 trim1_bar mux0_6 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_3_low_p mux1_3 trim1 mux0_6 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_3_high_n mux1_3 trim1 mux0_7 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_3_high_p mux1_3 trim1_bar mux0_7 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_4_low_n mux1_4 trim1_bar mux0_8 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_4_low_p mux1_4 trim1 mux0_8 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_4_high_n mux1_4 trim1 mux0_9 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_4_high_p mux1_4 trim1_bar mux0_9 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_5_low_n mux1_5 trim1_bar mux0_10 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_5_low_p mux1_5 trim1 mux0_10 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_5_high_n mux1_5 trim1 mux0_11 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_5_high_p mux1_5 trim1_bar mux0_11 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_6_low_n mux1_6 trim1_bar mux0_12 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_6_low_p mux1_6 trim1 mux0_12 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_6_high_n mux1_6 trim1 mux0_13 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_6_high_p mux1_6 trim1_bar mux0_13 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_7_low_n mux1_7 trim1_bar mux0_14 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_7_low_p mux1_7 trim1 mux0_14 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel1_7_high_n mux1_7 trim1 mux0_15 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel1_7_high_p mux1_7 trim1_bar mux0_15 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel2_0_low_n mux2_0 trim2_bar mux1_0 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel2_0_low_p mux2_0 trim2 mux1_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel2_0_high_n mux2_0 trim2 mux1_1 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel2_0_high_p mux2_0 trim2_bar mux1_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel2_1_low_n mux2_1 trim2_bar mux1_2 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel2_1_low_p mux2_1 trim2 mux1_2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel2_1_high_n mux2_1 trim2 mux1_3 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel2_1_high_p mux2_1 trim2_bar mux1_3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel2_2_low_n mux2_2 trim2_bar mux1_4 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel2_2_low_p mux2_2 trim2 mux1_4 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel2_2_high_n mux2_2 trim2 mux1_5 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel2_2_high_p mux2_2 trim2_bar mux1_5 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel2_3_low_n mux2_3 trim2_bar mux1_6 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel2_3_low_p mux2_3 trim2 mux1_6 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel2_3_high_n mux2_3 trim2 mux1_7 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel2_3_high_p mux2_3 trim2_bar mux1_7 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel3_0_low_n mux3_0 trim3_bar mux2_0 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel3_0_low_p mux3_0 trim3 mux2_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel3_0_high_n mux3_0 trim3 mux2_1 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel3_0_high_p mux3_0 trim3_bar mux2_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel3_1_low_n mux3_1 trim3_bar mux2_2 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel3_1_low_p mux3_1 trim3 mux2_2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel3_1_high_n mux3_1 trim3 mux2_3 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel3_1_high_p mux3_1 trim3_bar mux2_3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel4_0_low_n ksource trim4_bar mux3_0 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel4_0_low_p ksource trim4 mux3_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)
XMsel4_0_high_n ksource trim4 mux3_1 vss sg13_hv_nmos w=5u l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 5 um for 340 ohm on at VGS near vdd, triode (nL0p5_J10u)
XMsel4_0_high_p ksource trim4_bar mux3_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ complement of the gate, off this close to vss (pL0p5_W1_J10u)

* wire loads
Cw_vdd vdd vss 5f
Cw_trim4 trim4 vss 5f
Cw_trim3 trim3 vss 5f
Cw_trim2 trim2 vss 5f
Cw_trim1 trim1 vss 5f
Cw_trim0 trim0 vss 5f
Cw_pbias pbias vss 5f
Cw_nbias nbias vss 5f
Cw_vcm vcm vss 5f
Cw_wcm wcm vss 5f
Cw_kdrain kdrain vss 2f
Cw_ksource ksource vss 2f
Cw_mux0_0 mux0_0 vss 2f
Cw_mux0_1 mux0_1 vss 2f
Cw_mux0_2 mux0_2 vss 2f
Cw_mux0_3 mux0_3 vss 2f
Cw_mux0_4 mux0_4 vss 2f
Cw_mux0_5 mux0_5 vss 2f
Cw_mux0_6 mux0_6 vss 2f
Cw_mux0_7 mux0_7 vss 2f
Cw_mux0_8 mux0_8 vss 2f
Cw_mux0_9 mux0_9 vss 2f
Cw_mux0_10 mux0_10 vss 2f
Cw_mux0_11 mux0_11 vss 2f
Cw_mux0_12 mux0_12 vss 2f
Cw_mux0_13 mux0_13 vss 2f
Cw_mux0_14 mux0_14 vss 2f
Cw_mux0_15 mux0_15 vss 2f
Cw_mux1_0 mux1_0 vss 2f
Cw_mux1_1 mux1_1 vss 2f
Cw_mux1_2 mux1_2 vss 2f
Cw_mux1_3 mux1_3 vss 2f
Cw_mux1_4 mux1_4 vss 2f
Cw_mux1_5 mux1_5 vss 2f
Cw_mux1_6 mux1_6 vss 2f
Cw_mux1_7 mux1_7 vss 2f
Cw_mux2_0 mux2_0 vss 2f
Cw_mux2_1 mux2_1 vss 2f
Cw_mux2_2 mux2_2 vss 2f
Cw_mux2_3 mux2_3 vss 2f
Cw_mux3_0 mux3_0 vss 2f
Cw_mux3_1 mux3_1 vss 2f
Cw_tap0 tap0 vss 2f
Cw_tap1 tap1 vss 2f
Cw_tap2 tap2 vss 2f
Cw_tap3 tap3 vss 2f
Cw_tap4 tap4 vss 2f
Cw_tap5 tap5 vss 2f
Cw_tap6 tap6 vss 2f
Cw_tap7 tap7 vss 2f
Cw_tap8 tap8 vss 2f
Cw_tap9 tap9 vss 2f
Cw_tap10 tap10 vss 2f
Cw_tap11 tap11 vss 2f
Cw_tap12 tap12 vss 2f
Cw_tap13 tap13 vss 2f
Cw_tap14 tap14 vss 2f
Cw_tap15 tap15 vss 2f
Cw_tap16 tap16 vss 2f
Cw_tap17 tap17 vss 2f
Cw_tap18 tap18 vss 2f
Cw_tap19 tap19 vss 2f
Cw_tap20 tap20 vss 2f
Cw_tap21 tap21 vss 2f
Cw_tap22 tap22 vss 2f
Cw_tap23 tap23 vss 2f
Cw_tap24 tap24 vss 2f
Cw_tap25 tap25 vss 2f
Cw_tap26 tap26 vss 2f
Cw_tap27 tap27 vss 2f
Cw_tap28 tap28 vss 2f
Cw_tap29 tap29 vss 2f
Cw_tap30 tap30 vss 2f
Cw_tap31 tap31 vss 2f
Cw_trim0_bar trim0_bar vss 2f
Cw_trim1_bar trim1_bar vss 2f
Cw_trim2_bar trim2_bar vss 2f
Cw_trim3_bar trim3_bar vss 2f
Cw_trim4_bar trim4_bar vss 2f
Cw_vcm_copy vcm_copy vss 2f
Cw_wake wake vss 2f
Cw_run run vss 2f
Cw_inject inject vss 2f
Cw_sense sense vss 2f
Cw_hold hold vss 2f
Cw_keep1 keep1 vss 2f
Cw_keep2 keep2 vss 2f

.ends lagwell_bias
