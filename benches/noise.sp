* noise: L2 output noise from 1 Hz to 1 kHz, code 16
vsup vdd 0 {vdd}
.include $ROOT/cells/lagwell_channel.sp
.include $ROOT/benches/channel.inc
.include $ROOT/build/nodeset/channel.inc
vinp sp spc dc 0 ac 0.5
vinn spc sn dc 0 ac 0.5

* KLU gives wrong .noise results in ngspice 45
.options sparse

.control
set num_threads=1
noise v(xdut.l2p, xdut.l2n) vinp dec 50 1 1k

* spectrum for the datasheet
setplot noise1
write noise.raw onoise_spectrum

setplot noise2
let uv = onoise_total * 1e6
echo "l2_noise_uvrms = $&uv"
.endc
.end
