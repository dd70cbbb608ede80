* differential current injection into a floating 13 pF with 60.5 Mohm from each side to ground
iinj n p dc 0 ac 1
cd p n 13p
rp p 0 60.5meg
rn n 0 60.5meg
.control
set num_threads=1
ac dec 10 1 10meg
let vd = v(p) - v(n)
write injection_ac.raw vd
.endc
.end
