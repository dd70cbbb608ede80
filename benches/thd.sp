* thd: 10 mV peak differential at 50 Hz, eight periods, code 16
vsup vdd 0 {vdd}
.include $ROOT/cells/lagwell_channel.sp
.include $ROOT/benches/channel.inc
.include $ROOT/build/nodeset/channel.inc
vsinep sp spc sin(0 5m 50)
vsinen spc sn sin(0 5m 50)

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10u 160m 0 20u
let l2 = v(xdut.l2p) - v(xdut.l2n)
write thd.raw l2
.endc
.end
