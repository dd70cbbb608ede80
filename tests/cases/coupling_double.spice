* coupling test case: the known answer with every capacitor doubled
* l0: 60 fF from b onto l0n; sides 1248 and 1060 fF
* xap1_core: 90 fF from c onto xap1_corep; sides 970 and 1030 fF
.subckt lagwell_core vdd vss l0p l0n xap1_corep xap1_coren
XC1 l0p l0n cap_cmim w=25.82u l=25.82u
M1 l0p a vdd vdd sg13_hv_pmos w=1u l=1u
C1 l0p l0n 200f
C2 l0p vss 1000f
C3 l0n vdd 800f
C4 l0p a 40f
C5 a l0p 8e-15 $ parallel with C4, 48 fF in all
C6 l0n b 60f
C7 a b 2p
C8 xap1_corep xap1_coren 0.4p
C9 xap1_corep c 90f
C10 d xap1_coren 30f
C11 xap1_coren vss 600f
C12 xap1_corep
+ vss 480f
.ends lagwell_core
.end
