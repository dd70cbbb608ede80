# The larger tail arrays and the start-up at ss_0C_2v5

Attempt 3 at the L2 row (64-finger PU meshes and two-level output-stage tails, note on the L2
outlying sample) was drawn and met impulse_l2 on the extracted core at 2.91 % worst. The startup
bench then failed at ss_0C_2v5: after the 100 us, 10 ms and 100 ms supply ramps the bias current
read 2e-5 of UT ln 8 / R, while the start-up injected 0.92 nA, and only the knock-out woke it
(restart 1.024). The same bench on the earlier cells started at 1.024 in every case (runs st_A
and st_B, `signoff sim signoff/lagwell.toml startup --corner ss_0C_2v5 --schematic`, the same
bench and nodesets).

We read the state 4.4 ms after the fast ramp in both (runs dbg_A and dbg_B).

| net | earlier cells | larger tails |
|---|---|---|
| pbias | 1.842 V | 2.333 V |
| nbias | 0.538 V | 0.418 V |
| wake | 0.6 mV | 1.089 V |
| wcm | 1.216 V | 0.190 V |
| vcm | 0.538 V | 0.021 V |
| kdrain | 0.517 V | 4 uV |

With the larger tails the start-up holds nbias at 0.42 V, but pbias stays within 0.17 V of the rail,
so wcm stays low and the cascode XMcascode, whose gate is wcm, keeps the K branch open. The loop of
the beta multiplier never closes, and XMcutoff at that nbias holds wake at 1.09 V, where XMsu
injects too little to pull pbias down. Why pbias stays so high with four times the gate area on it
was not found in this session.

Fix: the larger tails were undone, and impulse_l2 stands in signoff/pending again. A next attempt
at the L2 row has to keep the startup rows at ss_0C_2v5, for example by starting the cascode's gate
from the start-up as well as from wcm.
