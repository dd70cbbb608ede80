* lagwell_core: lowpass and first all-pass, the drawn part of the channel

.subckt lagwell_core vdd vss inp inn l0p l0n l1p l1n pbias nbias vcm

* sections
xlp vdd vss inp inn l0p l0n pbias nbias vcm lagwell_lp
xap1 vdd vss l0p l0n l1p l1n pbias nbias vcm lagwell_ap

* wire loads between the sections
Cw_l0p l0p vss 10f
Cw_l0n l0n vss 10f
.ends lagwell_core
