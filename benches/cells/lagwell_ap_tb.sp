* lagwell_ap block bench
.include benches/cells/kit_tt.inc
.include cells/lagwell_gm.sp
.include cells/lagwell_cmfb.sp
.include cells/lagwell_ap.sp

* supplies and bench bias
.param vsup=3.0
.param temp_c=27
.param iunit={0.8n*(temp_c+273.15)/300.15}
.options temp=27
* iunit follows the bias block's PTAT current, so keep temp_c equal to the .options temp.
Vdd vdd 0 {vsup}
Vddcell vddcell 0 {vsup}
Vddbreak vddbreak 0 {vsup}
Vddload vddload 0 {vsup}
* Reference diodes are built of 1 um fingers like the PU and NU units, because a 1 um device runs
* about 15 % high (pMOS) or 25 % low (nMOS) per um against a 10 um finger.
Iref pbias 0 {50*iunit}
XMpref pbias pbias vdd vdd sg13_hv_pmos w=50u l=10u ng=50 ad=25p as=25p pd=101u ps=101u
Irefn vdd nbias {50*iunit}
XMnref nbias nbias 0 0 sg13_hv_nmos w=50u l=10u ng=50 ad=25p as=25p pd=101u ps=101u
Icm vdd vcm {14*iunit}
XMncm vcm vcm 0 0 sg13_hv_nmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u

* differential drive around vcm, 10 kOhm each side
Esrcp srcp vcm vdiff 0 0.5
Esrcn srcn vcm vdiff 0 -0.5
Vdiff vdiff 0 dc 0 ac 1
Rsrcp srcp inp 10k
Rsrcn srcn inn 10k

* section under test, loaded by the next all-pass and a Gilbert quad
Xap vddcell 0 inp inn outp outn pbias nbias vcm lagwell_ap
Xnext vddload 0 outp outn nextp nextn pbias nbias vcm lagwell_ap
Cgilp outp 0 0.25p
Cgiln outn 0 0.25p
Cnextp nextp 0 0.5p
Cnextn nextn 0 0.5p

* same drive for the loop-break copy
Rsrcbp vcm inpb 10k
Rsrcbn vcm innb 10k

* loop-break copy with the same loads
Xapb vddbreak 0 inpb innb outpb outnb pbias nbias vcm cmctl cmfb_out lagwell_ap_cmbreak
Xnextb vddload 0 outpb outnb nextpb nextnb pbias nbias vcm lagwell_ap
Cgilpb outpb 0 0.25p
Cgilnb outnb 0 0.25p
Cnextpb nextpb 0 0.5p
Cnextnb nextnb 0 0.5p

* CMFB loop break, closed at DC by the inductor, opened for AC by the capacitor
Lbreak cmfb_out cmctl 1e9
Cbreak cmctl vtest 1
Vtest vtest 0 dc 0 ac 1

.control
set num_threads=1
op
let idd_na = -1e9*i(vddcell)
let out_cm_mv = 1e3*(v(outp)+v(outn))/2
let cm_offset_mv = out_cm_mv - 1e3*v(vcm)
let core_cm_mv = 1e3*(v(xap.corep)+v(xap.coren))/2
print idd_na out_cm_mv cm_offset_mv core_cm_mv

ac dec 50 0.1 10Meg
let h = v(outp)-v(outn)
let hm = mag(h)
let hp = 180/PI*cph(h)
meas ac ap_gain_10hz find hm at=10
meas ac ap_gain_dc find hm at=0.1
meas ac ap_gain_1khz find hm at=1k

* core pole and the phase there
let hc = v(xap.corep)-v(xap.coren)
let hcm = mag(hc)
meas ac core_dc_gain find hcm at=0.1
let hcn = hcm/core_dc_gain
meas ac ap_core_pole_hz when hcn=0.70710678 fall=1
meas ac ap_phase_at_pole find hp at=ap_core_pole_hz
meas ac ap_minus90_hz when hp=-90

* Dividing by the ideal 2 LP - 1 built from the core's own response leaves the output node alone.
let hout = h/(hc - 1)
let houtm = mag(hout)
meas ac hout_ref find houtm at=10
let houtn = houtm/hout_ref
meas ac ap_out_pole_hz when houtn=0.70710678 fall=1

* CMFB loop gain
let lg = -v(cmfb_out)/v(cmctl)
let lgm = mag(lg)
let lgp = 180/PI*cph(lg)
meas ac cmfb_ugf_hz when lgm=1 fall=1
meas ac cmfb_phase find lgp at=cmfb_ugf_hz
let cmfb_pm_deg = 180 + cmfb_phase
print cmfb_pm_deg
.endc

* loop-break copy of lagwell_ap, kept in step with cells/lagwell_ap.sp
.subckt lagwell_ap_cmbreak vdd vss inp inn outp outn pbias nbias vcm cmctl cmfb_out

* lowpass core, gain 2
xgm1a vdd vss inp inn corep coren pbias lagwell_gm
xgm1b vdd vss inp inn corep coren pbias lagwell_gm
xgm2 vdd vss coren corep corep coren pbias lagwell_gm

* core sinks
XMsinkp corep nbias vss vss sg13_hv_nmos w=2u l=10u ng=2 ad=1p as=1p pd=5u ps=5u $ two NU units, fixed part of the 2.4 nA node current (nL10_J1n)
XMsinkn coren nbias vss vss sg13_hv_nmos w=2u l=10u ng=2 ad=1p as=1p pd=5u ps=5u $ two NU units, fixed part of the 2.4 nA node current (nL10_J1n)
XMctlp corep cmctl vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ one NU unit on the CMFB diode, same loop gain as the lowpass (nL10_J1n)
XMctln coren cmctl vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ one NU unit on the CMFB diode, same loop gain as the lowpass (nL10_J1n)

* common-mode loop
xcmfb vdd vss corep coren vcm cmfb_out pbias nbias lagwell_cmfb

* dummy gates
* The lowpass output also drives the next section's two gm1 cells, so the core node carries two idle
* copies to keep both section poles equal. Their drains go to vss and they cost 3.2 nA.
xdummya vdd vss corep coren vss vss pbias lagwell_gm
xdummyb vdd vss corep coren vss vss pbias lagwell_gm

* Cd, two 6 pF halves in opposite polarity
XCa1 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCa2 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCa3 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCa4 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCa5 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCa6 corep coren cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb1 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb2 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb3 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb4 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb5 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass
XCb6 coren corep cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF as in the lowpass

* plate parasitics, 667 um2 a unit
Cpt_a1 corep vss 13.3f
Cpb_a1 coren vss 40f
Cpt_a2 corep vss 13.3f
Cpb_a2 coren vss 40f
Cpt_a3 corep vss 13.3f
Cpb_a3 coren vss 40f
Cpt_a4 corep vss 13.3f
Cpb_a4 coren vss 40f
Cpt_a5 corep vss 13.3f
Cpb_a5 coren vss 40f
Cpt_a6 corep vss 13.3f
Cpb_a6 coren vss 40f
Cpt_b1 coren vss 13.3f
Cpb_b1 corep vss 40f
Cpt_b2 coren vss 13.3f
Cpb_b2 corep vss 40f
Cpt_b3 coren vss 13.3f
Cpb_b3 corep vss 40f
Cpt_b4 coren vss 13.3f
Cpb_b4 corep vss 40f
Cpt_b5 coren vss 13.3f
Cpb_b5 corep vss 40f
Cpt_b6 coren vss 13.3f
Cpb_b6 corep vss 40f

* gm3 from the core
XMtail3p src3p pbias vdd vdd sg13_hv_pmos w=27u l=10u ng=27 ad=13.5p as=13.5p pd=55u ps=55u $ 27 PU units, 1.5 times the tail of an undegenerated pair at this gm (pL10_J1n)
XMtail3n src3n pbias vdd vdd sg13_hv_pmos w=27u l=10u ng=27 ad=13.5p as=13.5p pd=55u ps=55u $ 27 PU units, 1.5 times the tail of an undegenerated pair at this gm (pL10_J1n)
XMin3p outn corep src3p src3p sg13_hv_pmos w=20u l=5u ng=2 ad=10p as=10p pd=41u ps=41u $ 100 um2, 1.1 nA/um weak inversion (pL5_J1n)
XMin3n outp coren src3n src3n sg13_hv_pmos w=20u l=5u ng=2 ad=10p as=10p pd=41u ps=41u $ 100 um2, 1.1 nA/um weak inversion (pL5_J1n)
XMdeg3p mid3 corep src3p src3p sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ triode at zero VDS, own-input half of W/L = 5 for m = 0.51 (pL5_J1n)
XMdeg3px mid3 coren src3p src3p sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ opposite-input half of W/L = 5, split as in the gm cell for linearity (pL5_J1n)
XMdeg3n mid3 coren src3n src3n sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ triode at zero VDS, own-input half of W/L = 5 for m = 0.51 (pL5_J1n)
XMdeg3nx mid3 corep src3n src3n sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ opposite-input half of W/L = 5, split as in the gm cell for linearity (pL5_J1n)

* gm5 from the section input, inverted
XMtail5p src5p pbias vdd vdd sg13_hv_pmos w=27u l=10u ng=27 ad=13.5p as=13.5p pd=55u ps=55u $ 27 PU units, 1.5 times the tail of an undegenerated pair at this gm (pL10_J1n)
XMtail5n src5n pbias vdd vdd sg13_hv_pmos w=27u l=10u ng=27 ad=13.5p as=13.5p pd=55u ps=55u $ 27 PU units, 1.5 times the tail of an undegenerated pair at this gm (pL10_J1n)
XMin5p outp inp src5p src5p sg13_hv_pmos w=20u l=5u ng=2 ad=10p as=10p pd=41u ps=41u $ 100 um2, 1.1 nA/um weak inversion (pL5_J1n)
XMin5n outn inn src5n src5n sg13_hv_pmos w=20u l=5u ng=2 ad=10p as=10p pd=41u ps=41u $ 100 um2, 1.1 nA/um weak inversion (pL5_J1n)
XMdeg5p mid5 inp src5p src5p sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ triode at zero VDS, own-input half of W/L = 5 for m = 0.51 (pL5_J1n)
XMdeg5px mid5 inn src5p src5p sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ opposite-input half of W/L = 5, split as in the gm cell for linearity (pL5_J1n)
XMdeg5n mid5 inn src5n src5n sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ triode at zero VDS, own-input half of W/L = 5 for m = 0.51 (pL5_J1n)
XMdeg5nx mid5 inp src5n src5n sg13_hv_pmos w=10u l=4u ng=1 ad=5p as=5p pd=21u ps=21u $ opposite-input half of W/L = 5, split as in the gm cell for linearity (pL5_J1n)

* gm4 diode loads and bleeders
* The bleeder count was tuned in simulation, because the pMOS pairs' slope factor is above the diode's.
XMloadp outp outp vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ vcm replica device at 16 I_U, 345 nS for 50 kHz into 1.1 pF (nL10_J1n)
XMloadn outn outn vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ vcm replica device at 16 I_U, 345 nS for 50 kHz into 1.1 pF (nL10_J1n)
XMbleedp outp nbias vss vss sg13_hv_nmos w=38u l=10u ng=38 ad=19p as=19p pd=77u ps=77u $ 38 NU units leave 16 I_U of 54 in the diode for gm4 = gm3 (nL10_J1n)
XMbleedn outn nbias vss vss sg13_hv_nmos w=38u l=10u ng=38 ad=19p as=19p pd=77u ps=77u $ 38 NU units leave 16 I_U of 54 in the diode for gm4 = gm3 (nL10_J1n)

* wire loads
Cw_vdd vdd vss 5f
Cw_inp inp vss 5f
Cw_inn inn vss 5f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_pbias pbias vss 5f
Cw_nbias nbias vss 5f
Cw_vcm vcm vss 5f
Cw_corep corep vss 2f
Cw_coren coren vss 2f
Cw_cmctl cmctl vss 2f
Cw_src3p src3p vss 2f
Cw_src3n src3n vss 2f
Cw_mid3 mid3 vss 2f
Cw_src5p src5p vss 2f
Cw_src5n src5n vss 2f
Cw_mid5 mid5 vss 2f
.ends lagwell_ap_cmbreak

.end
