Lagwell bias block bench
.include benches/cells/kit_tt.inc
.include cells/lagwell_bias.sp

.temp 27
.options method=gear reltol=1e-4

* supplies
* The bias gets its own source so that idd_na holds the cell alone; the bench loads
* and probes draw from vload, which follows the same ramp.
Vdd vdd 0 pwl(0 0 100u 3.0)
Vload vload 0 pwl(0 0 100u 3.0)

* trim code
* Each bit is a 0/1 pattern scaled by the ramping supply, so the pins stay at the rails.
Vcode4 code4 0 pwl(0 1 5m 1 5.001m 0 7m 0 7.001m 1)
Vcode3 code3 0 pwl(0 0 7m 0 7.001m 1)
Vcode2 code2 0 pwl(0 0 7m 0 7.001m 1)
Vcode1 code1 0 pwl(0 0 7m 0 7.001m 1)
Vcode0 code0 0 pwl(0 0 7m 0 7.001m 1)
Btrim4 trim4 0 v = v(vload) * v(code4)
Btrim3 trim3 0 v = v(vload) * v(code3)
Btrim2 trim2 0 v = v(vload) * v(code2)
Btrim1 trim1 0 v = v(vload) * v(code1)
Btrim0 trim0 0 v = v(vload) * v(code0)

Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 pbias nbias vcm wcm lagwell_bias

* channel load on the bias lines
XMpu_load pu_drain pbias vload vload sg13_hv_pmos w=250u l=10u ng=25 ad=84p as=84p pd=362u ps=362u $ 250 PU of channel gates (pL10_J1n)
Vpu_drain pu_drain 0 1.0
XMnu_load vload nbias 0 0 sg13_hv_nmos w=120u l=10u ng=12 ad=42p as=42p pd=185u ps=185u $ 120 NU of channel gates (nL10_J1n)

* unit probe
XMpu_probe probe pbias vload vload sg13_hv_pmos w=1u l=10u ng=1 ad=0.5p as=0.5p pd=3u ps=3u $ one PU as drawn (pL10_J1n)
Vprobe probe 0 1.0
* A lone 1 um finger is not one tenth of a 10 um finger (narrow-width shift of about
* 15 %), so ten units drawn as one finger are probed as well.
XMpu_probe10 probe10 pbias vload vload sg13_hv_pmos w=10u l=10u ng=1 ad=5p as=5p pd=21u ps=21u $ ten PU in one finger (pL10_J1n)
Vprobe10 probe10 0 1.0

* temperature for UT
Bkelvin kelvin 0 v = temper + 273.15

.save v(vdd) v(pbias) v(nbias) v(vcm) v(wcm) v(kelvin) i(Vdd) i(Vprobe) i(Vprobe10)
.save v(xbias.kdrain) v(xbias.tap0) v(xbias.tap16) v(xbias.tap31) v(xbias.ksource) v(xbias.wake)
.save @n.xbias.xminject_switch.nsg13_hv_nmos[ids] @n.xbias.xmwide.nsg13_hv_nmos[ids]

.control
set num_threads=1
set supply = 3.0

* code 16, then 0, then 31
alter @Vdd[pwl] = [ 0 0 100u $supply ]
alter @Vload[pwl] = [ 0 0 100u $supply ]
tran 2u 9m
let ut = 1.380649e-23 * v(kelvin) / 1.602176634e-19
let ideal_vr = ut * ln(8)
let ratio16 = v(xbias.tap16) / ideal_vr
let ratio0 = v(xbias.tap0) / ideal_vr
let ratio31 = v(xbias.tap31) / ideal_vr
let isu = @n.xbias.xminject_switch.nsg13_hv_nmos[ids]
let iwide = @n.xbias.xmwide.nsg13_hv_nmos[ids]
let idd = -i(Vdd)
let iu = i(Vprobe)
meas tran iref_ratio avg ratio16 from=4.5m to=5m
meas tran startup_amps avg isu from=4.5m to=5m
meas tran iu_amps avg iu from=4.5m to=5m
meas tran iu10_amps avg i(Vprobe10) from=4.5m to=5m
meas tran vcm avg v(vcm) from=4.5m to=5m
meas tran wcm avg v(wcm) from=4.5m to=5m
meas tran pbias avg v(pbias) from=4.5m to=5m
meas tran nbias avg v(nbias) from=4.5m to=5m
meas tran idd_amps avg idd from=4.5m to=5m
meas tran vsource16 avg v(xbias.ksource) from=4.5m to=5m
meas tran vtap16 avg v(xbias.tap16) from=4.5m to=5m
meas tran i16 avg iwide from=4.5m to=5m
meas tran i0 avg iwide from=6.5m to=7m
meas tran i31 avg iwide from=8.5m to=9m
meas tran ratio_code0 avg ratio0 from=6.5m to=7m
meas tran ratio_code31 avg ratio31 from=8.5m to=9m
meas tran wake_off when v(xbias.wake)=0.3 fall=last
let settle_error = abs(ratio16 / iref_ratio - 1)
meas tran settled when settle_error=0.01 fall=last from=0 to=5m
echo "ramp_us = 100"
print iref_ratio
let startup_na = startup_amps * 1e9
print startup_na
let iu_na = iu_amps * 1e9
print iu_na
let iu_finger10_na = iu10_amps * 1e8
print iu_finger10_na
print vcm wcm pbias nbias
let idd_na = idd_amps * 1e9
print idd_na
let vr_mv = vtap16 * 1e3
let mux_drop_pct = 100 * (vsource16 / vtap16 - 1)
print vr_mv mux_drop_pct
let iref_na = i16 * 1e9
print iref_na
let wake_off_us = wake_off * 1e6
print wake_off_us
let settle_us = settled * 1e6
print settle_us
let code0_error_pct = 100 * (i0 / i16 / 1.02^16 - 1)
let code31_error_pct = 100 * (i31 / i16 * 1.02^15 - 1)
print ratio_code0 ratio_code31 code0_error_pct code31_error_pct

* slow ramp, code 16
alter @Vdd[pwl] = [ 0 0 10m $supply ]
alter @Vload[pwl] = [ 0 0 10m $supply ]
alter @Vcode4[pwl] = [ 0 1 1 1 ]
alter @Vcode3[pwl] = [ 0 0 1 0 ]
alter @Vcode2[pwl] = [ 0 0 1 0 ]
alter @Vcode1[pwl] = [ 0 0 1 0 ]
alter @Vcode0[pwl] = [ 0 0 1 0 ]
tran 10u 15m
let ut = 1.380649e-23 * v(kelvin) / 1.602176634e-19
let ratio16 = v(xbias.tap16) / (ut * ln(8))
let isu = @n.xbias.xminject_switch.nsg13_hv_nmos[ids]
meas tran iref_ratio_slow avg ratio16 from=14.5m to=15m
meas tran startup_slow_amps avg isu from=14.5m to=15m
let settle_error = abs(ratio16 / iref_ratio_slow - 1)
meas tran settled_slow when settle_error=0.01 fall=last
meas tran vdd_at_settle find v(vdd) at=settled_slow
echo "ramp_us = 10000"
print iref_ratio_slow
let startup_slow_na = startup_slow_amps * 1e9
print startup_slow_na
let settle_slow_us = settled_slow * 1e6
print settle_slow_us vdd_at_settle
.endc
.end
