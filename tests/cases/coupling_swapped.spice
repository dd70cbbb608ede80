* coupling test case: the known answer with each pair's p and n nets swapped
* l0: 30 fF from b onto l0p; sides 530 and 624 fF
* xap1_core: 45 fF from c onto xap1_coren; sides 515 and 485 fF
.subckt lagwell_core vdd vss l0n l0p xap1_coren xap1_corep
XC1 l0n l0p cap_cmim w=25.82u l=25.82u
M1 l0n a vdd vdd sg13_hv_pmos w=1u l=1u
C1 l0n l0p 100f
C2 l0n vss 500f
C3 l0p vdd 400f
C4 l0n a 20f
C5 a l0n 4e-15 $ parallel with C4, 24 fF in all
C6 l0p b 30f
C7 a b 1p
C8 xap1_coren xap1_corep 0.2p
C9 xap1_coren c 45f
C10 d xap1_corep 15f
C11 xap1_corep vss 300f
C12 xap1_coren
+ vss 240f
.ends lagwell_core
.end
