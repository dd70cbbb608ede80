* startup: bias in the channel after supply ramps of 100 us, 10 ms and 100 ms, and after a knock-out, code 16
.include $ROOT/benches/supply_ramp.inc
.include $ROOT/cells/lagwell_channel.sp
.include $ROOT/benches/channel.inc
.include $ROOT/build/nodeset/zero.inc
vquietp sp spc 0
vquietn spc sn 0

* knock-out
* The core's gates are pulled to the rails for 1 ms at a steady supply, through 1 Mohm that fades in
* and out over 50 us with the knock pulse and is exactly zero outside it. Ideal switches, and 10 kOhm
* switched in 10 us, stopped the transient with a timestep too small at nbias.
.param knockout=5m
vknock knock 0 pwl(0 0 {knockout} 0 {knockout+50u} 1 {knockout+0.95m} 1 {knockout+1m} 0)
bknockp vdd xdut.pbias i=v(knock)*(v(vdd)-v(xdut.pbias))/1meg
bknockn xdut.nbias 0 i=v(knock)*v(xdut.nbias)/1meg

.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(xdut.xbias.ksource) @n.xdut.xbias.xmsu.nsg13_hv_nmos[ids]

* 100 us ramp, then the knock-out at 5 ms
tran 10u 16m 0 20u
let vr = v(xdut.xbias.ksource)
let isu = @n.xdut.xbias.xmsu.nsg13_hv_nmos[ids]
write startup_fast.raw vr isu

* 10 ms ramp
alterparam tramp=10m
alterparam knockout=1
reset
tran 10u 15m 0 10u
let vr = v(xdut.xbias.ksource)
let isu = @n.xdut.xbias.xmsu.nsg13_hv_nmos[ids]
write startup_slow.raw vr isu

* 100 ms ramp
* Step limit 10 us, because the bias takes over near 2.2 V at ss_0C_2v5 and longer steps lose that
* edge. A 20 us limit stopped there with a timestep too small at nbias when the input common mode
* sat 200 mV below vcm, and 50 us when the start-up had no cut-off device.
alterparam tramp=100m
reset
tran 10u 105m 0 10u
let vr = v(xdut.xbias.ksource)
let isu = @n.xdut.xbias.xmsu.nsg13_hv_nmos[ids]
write startup_ramp100.raw vr isu
.endc
.end
