* ramp: supply from 0 to vdd in 100 us, 100 ms, code 16
.include $ROOT/benches/supply_ramp.inc
.include $ROOT/cells/lagwell_channel.sp
.include $ROOT/benches/channel.inc
.include $ROOT/build/nodeset/zero.inc
vquietp sp spc 0
vquietn spc sn 0

.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(xdut.l0p) v(xdut.l0n) v(xdut.l1p) v(xdut.l1n) v(xdut.l2p) v(xdut.l2n) v(outp) v(outn) v(vcm) v(xdut.xbias.ksource)
tran 10u 100m 0 50u
let cm_l0 = (v(xdut.l0p) + v(xdut.l0n)) / 2
let cm_l1 = (v(xdut.l1p) + v(xdut.l1n)) / 2
let cm_l2 = (v(xdut.l2p) + v(xdut.l2n)) / 2
let cm_out = (v(outp) + v(outn)) / 2
let vcm = v(vcm)
let vr = v(xdut.xbias.ksource)
write ramp.raw cm_l0 cm_l1 cm_l2 cm_out vcm vr
.endc
.end
