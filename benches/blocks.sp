* blocks: all-pass gains at 10 Hz and the wide-band poles, code 16
vsup vdd 0 {vdd}
.include $ROOT/cells/lagwell_channel.sp
.include $ROOT/benches/channel.inc
.param w0=40m
vacp sp spc dc 0 ac 0.5
vacn spc sn dc 0 ac 0.5

.control
set num_threads=1
ac dec 20 1 10meg
let l0 = v(xdut.l0p) - v(xdut.l0n)
let l1 = v(xdut.l1p) - v(xdut.l1n)
let l2 = v(xdut.l2p) - v(xdut.l2n)
let core1 = v(xdut.xcore.xap1.corep) - v(xdut.xcore.xap1.coren)
let core2 = v(xdut.xap2.corep) - v(xdut.xap2.coren)
let out = v(outp) - v(outn)
write blocks.raw l0 l1 l2 core1 core2 out
.endc
.end
