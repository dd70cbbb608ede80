* RC of 100 Hz pole driven by one bench spike
vin in 0 pwl(0 0 1m 0 1.01m 50m 1.1m 50m 1.11m 0)
r1 in out 159.155k
c1 out 0 10n
.control
set num_threads=1
tran 5u 25m 0 5u
write rc_pulse.raw v(out) v(in)
.endc
.end
