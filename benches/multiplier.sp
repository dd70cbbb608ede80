* multiplier: gain from L to the summed output, three Gilbert cells at +50 mV weight, code 16
.include $ROOT/benches/supply_ramp.inc
.include $ROOT/cells/lagwell_bias.sp
.include $ROOT/cells/lagwell_gilbert.sp
.include $ROOT/cells/lagwell_sum.sp

* bias at code 16
xbias vdd 0 trim4 0 0 0 0 pbias nbias vcm wcm lagwell_bias
vtrim4 trim4 0 {vdd}

* Laguerre inputs at vcm, as the sections' CMFB holds them, stepped from -10 to +10 mV
.param wshift=0
vld ld 0 pwl(0 -10m 2m -10m 2.01m 10m)
elp lp vcm ld 0 0.5
eln ln vcm ld 0 -0.5

* weights at +50 mV around wcm plus wshift
ewp wp wcm vol='wshift+25m'
ewn wn wcm vol='wshift-25m'

xgil0 vdd 0 lp ln wp wn outp outn pbias lagwell_gilbert
xgil1 vdd 0 lp ln wp wn outp outn pbias lagwell_gilbert
xgil2 vdd 0 lp ln wp wn outp outn pbias lagwell_gilbert
xsum vdd 0 outp outn nbias lagwell_sum

* comparator input and wire loads
cloadp outp 0 0.51p
cloadn outn 0 0.51p
cw_pbias pbias 0 20f
cw_nbias nbias 0 20f

* the channel's gates on the bias lines: at least the startup bench's estimate of each whole line
* (73.4 pF and 17.8 pF), though the bias, Gilbert and summing gates here are part of it
* Without them the start-up's hand-over stopped the ramp with a timestep too small at nbias at
* ss_0C_2v5 and 2.5 V, where the bias drove only the three Gilbert cells and the summing load.
clinep pbias vdd 74p
clinen nbias 0 19p
cw_vcm vcm 0 20f
cw_wcm wcm 0 10f

bkelvin kelvin 0 v = temper + 273.15

* gmin 1e-15: ngspice's default puts 1 pS beside every junction, a pA for each volt, on nodes that
* carry a few nA and, at 0 C and 2.5 V, femtoamperes while the start-up crawls at the end of the
* ramp; with the default, points at 0 C and 2.5 V stopped there with a timestep too small at nbias
.options method=gear reltol=1e-4 trtol=1 gmin=1e-15
.control
set num_threads=1
save v(outp) v(outn) v(xbias.ksource) v(kelvin)
tran 10u 3m 0 20u
let out = v(outp) - v(outn)
let ut = 8.617333e-5 * v(kelvin)
let ratio = v(xbias.ksource) / (ut * ln(8))
meas tran bias_ratio avg ratio from=2.5m to=3m
meas tran low avg out from=1.5m to=2m
meas tran high avg out from=2.5m to=3m
meas tran kelvin avg v(kelvin) from=2.5m to=3m
let gain_vv = (high - low) / 20m
let gain_t300 = gain_vv * kelvin / 300
if bias_ratio > 0.7 and bias_ratio < 1.3
  print gain_vv gain_t300
else
  echo "bias is off, so the gain is not measured"
end
.endc
.end
