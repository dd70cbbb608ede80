* impulse: one spike into the channel, untrimmed code 16
vsup vdd 0 {vdd}
.include $ROOT/cells/lagwell_channel.sp
.include $ROOT/benches/channel.inc
.include $ROOT/build/nodeset/channel.inc

* one 50 mV, 100 us spike at 3 ms
vspikep sp spc pwl(0 0 3m 0 3.01m 25m 3.1m 25m 3.11m 0)
vspiken spc sn pwl(0 0 3m 0 3.01m 25m 3.1m 25m 3.11m 0)

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2u 28m 0 10u
let l0 = v(xdut.l0p) - v(xdut.l0n)
let l1 = v(xdut.l1p) - v(xdut.l1n)
let l2 = v(xdut.l2p) - v(xdut.l2n)
let u = v(sp) - v(sn)
write impulse.raw l0 l1 l2 u
.endc
.end
