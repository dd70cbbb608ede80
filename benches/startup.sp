* startup: bias in the channel after supply ramps of 100 us and 10 ms, code 16
.include $ROOT/benches/supply_ramp.inc
.include $ROOT/cells/lagwell_channel.sp
.include $ROOT/benches/channel.inc
vquietp sp spc 0
vquietn spc sn 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xdut.xbias.ksource) @n.xdut.xbias.xmsu.nsg13_hv_nmos[ids]
tran 10u 5m 0 20u
let vr = v(xdut.xbias.ksource)
let isu = @n.xdut.xbias.xmsu.nsg13_hv_nmos[ids]
write startup_fast.raw vr isu
alterparam tramp=10m
reset
tran 10u 15m 0 10u
let vr = v(xdut.xbias.ksource)
let isu = @n.xdut.xbias.xmsu.nsg13_hv_nmos[ids]
write startup_slow.raw vr isu
.endc
.end
