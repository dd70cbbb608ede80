* lagwell_lp block bench
.include benches/cells/kit_tt.inc
.include cells/lagwell_gm.sp
.include cells/lagwell_cmfb.sp
.include cells/lagwell_lp.sp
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
Xlp vddcell 0 inp inn outp outn pbias nbias vcm lagwell_lp
Xnext vddload 0 outp outn nextp nextn pbias nbias vcm lagwell_ap
Cgilp outp 0 0.25p
Cgiln outn 0 0.25p
Cnextp nextp 0 0.5p
Cnextn nextn 0 0.5p

* same drive for the loop-break copy
Rsrcbp vcm inpb 10k
Rsrcbn vcm innb 10k

* loop-break copy with the same loads
Xlpb vddbreak 0 inpb innb outpb outnb pbias nbias vcm cmctl cmfb_out lagwell_lp_cmbreak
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
print idd_na out_cm_mv cm_offset_mv

ac dec 50 0.1 100k
let h = v(outp)-v(outn)
let hm = mag(h)
meas ac lp_dc_gain find hm at=0.1
let hn = hm/lp_dc_gain
meas ac lp_pole_hz when hn=0.70710678 fall=1

* CMFB loop gain
let lg = -v(cmfb_out)/v(cmctl)
let lgm = mag(lg)
let lgp = 180/PI*cph(lg)
meas ac cmfb_ugf_hz when lgm=1 fall=1
meas ac cmfb_phase find lgp at=cmfb_ugf_hz
let cmfb_pm_deg = 180 + cmfb_phase
print cmfb_pm_deg
.endc

* loop-break copy of lagwell_lp, kept in step with cells/lagwell_lp.sp
.subckt lagwell_lp_cmbreak vdd vss inp inn outp outn pbias nbias vcm cmctl cmfb_out

* transconductors
xgm1 vdd vss inp inn outp outn pbias lagwell_gm
xgm2 vdd vss outn outp outp outn pbias lagwell_gm

* integrating-node sinks
XMsinkp outp nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ one NU unit, fixed half of the 1.6 nA node current (nL10_J1n)
XMsinkn outn nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ one NU unit, fixed half of the 1.6 nA node current (nL10_J1n)
XMctlp outp cmctl vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ one NU unit on the CMFB diode, controlled half (nL10_J1n)
XMctln outn cmctl vss vss sg13_hv_nmos w=1u l=10u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ one NU unit on the CMFB diode, controlled half (nL10_J1n)

* common-mode loop
xcmfb vdd vss outp outn vcm cmfb_out pbias nbias lagwell_cmfb

* Cd, two 6 pF halves in opposite polarity
* Each half puts its bottom plates on the other node, so both nodes carry the same plate load.
XCa1 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCa2 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCa3 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCa4 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCa5 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCa6 outp outn cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb1 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb2 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb3 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb4 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb5 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner
XCb6 outn outp cap_cmim w=25.82u l=25.82u $ 1 pF unit, 12 pF for kT/C at the fast corner

* plate parasitics, 667 um2 a unit
Cpt_a1 outp vss 13.3f
Cpb_a1 outn vss 40f
Cpt_a2 outp vss 13.3f
Cpb_a2 outn vss 40f
Cpt_a3 outp vss 13.3f
Cpb_a3 outn vss 40f
Cpt_a4 outp vss 13.3f
Cpb_a4 outn vss 40f
Cpt_a5 outp vss 13.3f
Cpb_a5 outn vss 40f
Cpt_a6 outp vss 13.3f
Cpb_a6 outn vss 40f
Cpt_b1 outn vss 13.3f
Cpb_b1 outp vss 40f
Cpt_b2 outn vss 13.3f
Cpb_b2 outp vss 40f
Cpt_b3 outn vss 13.3f
Cpb_b3 outp vss 40f
Cpt_b4 outn vss 13.3f
Cpb_b4 outp vss 40f
Cpt_b5 outn vss 13.3f
Cpb_b5 outp vss 40f
Cpt_b6 outn vss 13.3f
Cpb_b6 outp vss 40f

* wire loads
Cw_vdd vdd vss 5f
Cw_inp inp vss 5f
Cw_inn inn vss 5f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_pbias pbias vss 5f
Cw_nbias nbias vss 5f
Cw_vcm vcm vss 5f
Cw_cmctl cmctl vss 2f
.ends lagwell_lp_cmbreak

.end
