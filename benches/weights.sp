* weights: spike train with weight set {wset}, code 16
vsup vdd 0 {vdd}
.include $ROOT/cells/lagwell_channel.sp
.include $ROOT/benches/channel.inc
.include $ROOT/build/nodeset/channel.inc
.include $ROOT/benches/spike_train_100ms.inc
.param wset=1
.param w0={wset == 3 ? 10m : 40m}
.param w1={wset == 1 ? 20m : (wset == 2 ? -40m : -20m)}
.param w2={wset == 1 ? 10m : (wset == 2 ? 0 : 40m)}

.options method=gear reltol=1e-4
* A 40 us step limit read sum_nrmse_pct 0.6446 % against 0.6458 % at 10 us (tt_27C_3v0, wset 1),
* in a third of the time
.control
set num_threads=1
tran 2u 100m 0 40u
let l0 = v(xdut.l0p) - v(xdut.l0n)
let l1 = v(xdut.l1p) - v(xdut.l1n)
let l2 = v(xdut.l2p) - v(xdut.l2n)
let out = v(outp) - v(outn)
let u = v(sp) - v(sn)
write weights.raw l0 l1 l2 out u
.endc
.end
