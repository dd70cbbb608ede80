* RC of 100 Hz pole for the fit tests
vin in 0 dc 0 ac 1
r1 in out 159.155k
c1 out 0 10n
.control
set num_threads=1
ac dec 50 1 100k
write rc_ac.raw v(out)
.endc
.end
