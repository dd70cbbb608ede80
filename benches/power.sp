* power: supply current averaged over a quiet 10 ms of a transient, code 16
vsup vdd 0 {vdd}
.include $ROOT/cells/lagwell_channel.sp
.include $ROOT/benches/channel.inc
.include $ROOT/build/nodeset/channel.inc
vquietp sp spc 0
vquietn spc sn 0

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10u 15m 0 50u
meas tran iavg avg i(vsup) from=5m to=15m
meas tran vavg avg v(vdd) from=5m to=15m
let uw = -iavg * vavg * 1e6
echo "total_uw = $&uw"

* port levels for the datasheet
meas tran vcm_v avg v(vcm) from=5m to=15m
meas tran wcm_v avg v(wcm) from=5m to=15m
.endc
.end
