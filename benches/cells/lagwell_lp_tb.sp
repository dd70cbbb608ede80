* lagwell_lp block bench
.include benches/cells/kit_tt.inc
.include cells/lagwell_pu_array.sp
.include cells/lagwell_nu_array.sp
.include cells/lagwell_gm.sp
.include cells/lagwell_gm_feedback.sp
.include cells/lagwell_gm_output.sp
.include cells/lagwell_cmfb.sp
.include cells/lagwell_cmfb_output.sp
.include cells/lagwell_lp.sp
* loop-break copy, written by benches/cells/cmbreak.py (make cells)
.include build/cells/lagwell_lp_cmbreak.sp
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

.end
