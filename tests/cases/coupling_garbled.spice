* coupling test case: garbled, a capacitance with no number
.subckt lagwell_core vdd vss l0p l0n xap1_corep xap1_coren
XC1 l0p l0n cap_cmim w=25.82u l=25.82u
M1 l0p a vdd vdd sg13_hv_pmos w=1u l=1u
C1 l0p l0n 100f
C2 l0p vss 500f
C3 l0n vdd 400f
C4 l0p a 20f
C5 a l0p 4e-15 $ parallel with C4, 24 fF in all
C6 l0n b 30q
C7 a b 1p
C8 xap1_corep xap1_coren 0.2p
C9 xap1_corep c 45f
C10 d xap1_coren 15f
C11 xap1_coren vss 300f
C12 xap1_corep
+ vss 240f
.ends lagwell_core
.end
