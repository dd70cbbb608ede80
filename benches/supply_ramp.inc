* supply ramp from 0 to vdd over tramp
* The ramp is drawn as 50 straight pieces. Their corners are breakpoints, which keep the time
* step short while the supply passes through the low volts where the bias wakes up.
.param tramp=100u
vsup rail 0 pwl({tramp*0} {vdd*0} {tramp*0.02} {vdd*0.02} {tramp*0.04} {vdd*0.04} {tramp*0.06} {vdd*0.06} {tramp*0.08} {vdd*0.08} {tramp*0.1} {vdd*0.1}
+ {tramp*0.12} {vdd*0.12} {tramp*0.14} {vdd*0.14} {tramp*0.16} {vdd*0.16} {tramp*0.18} {vdd*0.18} {tramp*0.2} {vdd*0.2} {tramp*0.22} {vdd*0.22}
+ {tramp*0.24} {vdd*0.24} {tramp*0.26} {vdd*0.26} {tramp*0.28} {vdd*0.28} {tramp*0.3} {vdd*0.3} {tramp*0.32} {vdd*0.32} {tramp*0.34} {vdd*0.34}
+ {tramp*0.36} {vdd*0.36} {tramp*0.38} {vdd*0.38} {tramp*0.4} {vdd*0.4} {tramp*0.42} {vdd*0.42} {tramp*0.44} {vdd*0.44} {tramp*0.46} {vdd*0.46}
+ {tramp*0.48} {vdd*0.48} {tramp*0.5} {vdd*0.5} {tramp*0.52} {vdd*0.52} {tramp*0.54} {vdd*0.54} {tramp*0.56} {vdd*0.56} {tramp*0.58} {vdd*0.58}
+ {tramp*0.6} {vdd*0.6} {tramp*0.62} {vdd*0.62} {tramp*0.64} {vdd*0.64} {tramp*0.66} {vdd*0.66} {tramp*0.68} {vdd*0.68} {tramp*0.7} {vdd*0.7}
+ {tramp*0.72} {vdd*0.72} {tramp*0.74} {vdd*0.74} {tramp*0.76} {vdd*0.76} {tramp*0.78} {vdd*0.78} {tramp*0.8} {vdd*0.8} {tramp*0.82} {vdd*0.82}
+ {tramp*0.84} {vdd*0.84} {tramp*0.86} {vdd*0.86} {tramp*0.88} {vdd*0.88} {tramp*0.9} {vdd*0.9} {tramp*0.92} {vdd*0.92} {tramp*0.94} {vdd*0.94}
+ {tramp*0.96} {vdd*0.96} {tramp*0.98} {vdd*0.98} {tramp*1} {vdd*1})

* dip
* The rail falls to 1.0 V in 10 us at tdip, stays there for 1 ms and comes back in 10 us. The
* default tdip lies past every run, so the source stays at exactly zero.
.param tdip=1
vdip vdd rail pwl(0 0 {tdip} 0 {tdip+10u} {1.0-vdd} {tdip+1.01m} {1.0-vdd} {tdip+1.02m} 0)
