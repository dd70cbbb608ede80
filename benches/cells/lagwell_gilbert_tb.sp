* lagwell_gilbert_tb: three Gilbert cells into the summing load
.include benches/cells/kit_tt.inc
.include cells/lagwell_gilbert.sp
.include cells/lagwell_sum.sp

.param vsupply=3.0 wcm_shift=0
.temp 27
.options reltol=1e-5 abstol=1e-15 gmin=1e-15

* supplies
* The cells get their own source so that idd_na holds no bench bias current.
Vcells vddc 0 {vsupply}
Vbench vddb 0 {vsupply}

* bench bias, 40 nA references into 50-unit diodes
Iref_p pbias 0 40n
XMrefp pbias pbias vddb vddb sg13_hv_pmos w=50u l=10u ng=5 ad=15p as=15p pd=101u ps=101u
Iref_n vddb nbias 40n
XMrefn nbias nbias 0 0 sg13_hv_nmos w=50u l=10u ng=5 ad=15p as=15p pd=101u ps=101u

* vcm and wcm replicas at 14 units
Irep vddb wref 11.2n
XMrepw vref vref wref wref sg13_hv_pmos w=10u l=10u ad=5p as=5p pd=21u ps=21u
XMrepv vref vref 0 0 sg13_hv_nmos w=10u l=10u ad=5p as=5p pd=21u ps=21u
Evcm vcm 0 vref 0 1
Ewcm wcm 0 wref 0 1
Vshift wcms wcm {wcm_shift}

* differential stimuli
Vld ld 0 0
Vwd wd 0 0
Blp lp 0 V = v(vcm) + v(ld)/2
Bln ln 0 V = v(vcm) - v(ld)/2
Bw0p w0p 0 V = v(wcms) + v(wd)/2
Bw0n w0n 0 V = v(wcms) - v(wd)/2

* multipliers and summing load
Xgil0 vddc 0 lp ln w0p w0n outp outn pbias lagwell_gilbert
Xgil1 vddc 0 lp ln wcms wcms outp outn pbias lagwell_gilbert
Xgil2 vddc 0 lp ln wcms wcms outp outn pbias lagwell_gilbert
Xsum vddc 0 outp outn nbias lagwell_sum

* comparator input load and test current
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Iacp 0 outp dc 0 ac 0.5
Iacn outn 0 dc 0 ac 0.5
Bdiff diff 0 V = v(outp) - v(outn)

.control
set num_threads=1

* operating point
op
let out_cm = (v(outp) + v(outn))/2
let offset_mv = v(diff)*1e3
let vcm_level = v(vcm)
let wcm_level = v(wcms)
echo "out_cm_v = $&out_cm"
echo "vcm_v = $&vcm_level"
echo "wcm_v = $&wcm_level"
echo "offset_mv = $&offset_mv"

* supply current from a quiet transient
tran 10u 2m
meas tran idd_avg avg i(vcells) from=1m to=2m
let idd_na = -idd_avg*1e9
echo "idd_na = $&idd_na"

* output node conductance and pole
ac dec 50 1 10meg
let mag0 = mag(v(diff))[0]
let sum_g_ns = 1e9/mag0
let target = mag0/sqrt(2)
let sum_pole_hz = 0
meas ac sum_pole_hz when vm(diff)=$&target fall=1
if sum_pole_hz > 0
  echo "sum_g_ns = $&sum_g_ns"
  echo "sum_pole_hz = $&sum_pole_hz"
else
  echo "sum pole not found"
end

* gain from four small-signal corners
dc vwd -0.01 0.01 0.02 vld -0.01 0.01 0.02
let y = v(diff)
let k_v_per_v2 = ((y[3] - y[2]) - (y[1] - y[0]))/(0.02*0.02)
echo "k_v_per_v2 = $&k_v_per_v2"

* weight linearity at L = 20 mV
alter vld dc = 0.02
dc vwd -0.05 0.05 0.005
let x = v(wd)
let y = v(diff)
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let fit = ym + slope*(x - xm)
let w_lin_pct = 100*vecmax(abs(y - fit))/abs(slope*0.05)
echo "w_lin_pct = $&w_lin_pct"

* Laguerre linearity at W = 40 mV
alter vwd dc = 0.04
dc vld -0.03 0.03 0.003
let x = v(ld)
let y = v(diff)
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let fit = ym + slope*(x - xm)
let l_lin_pct = 100*vecmax(abs(y - fit))/abs(slope*0.03)
echo "l_lin_pct = $&l_lin_pct"

* feedthrough at zero weight
alter vwd dc = 0
dc vld -0.03 0.03 0.003
let y = v(diff)
let zero_w_feed_uv = 1e6*(vecmax(y) - vecmin(y))
echo "zero_w_feed_uv = $&zero_w_feed_uv"
.endc

.end
