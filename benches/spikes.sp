* spikes: fixed-seed spike train into the channel, weight set 1, code 16
vsup vdd 0 {vdd}
.include $ROOT/cells/lagwell_channel.sp
.include $ROOT/benches/channel.inc
.include $ROOT/build/nodeset/channel.inc
.include $ROOT/benches/spike_train_200ms.inc
.param w0=40m w1=20m w2=10m

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2u 200m 0 10u
let l0 = v(xdut.l0p) - v(xdut.l0n)
let l1 = v(xdut.l1p) - v(xdut.l1n)
let l2 = v(xdut.l2p) - v(xdut.l2n)
let out = v(outp) - v(outn)
let u = v(sp) - v(sn)
write spikes.raw l0 l1 l2 out u
.endc
.end
