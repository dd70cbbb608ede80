# L2 under mismatch on the extracted core

The CI run on a clean clone at commit a4ef68e (signoff run of signoff/lagwell.toml, stopped before
the end, see below) simulated the impulse bench on the extracted core with the 42 PU output stages.
Its mismatch samples read, as the worst of the samples that finished:

| output | tt_27C_3v0 (10 samples) | ss_0C_2v5 (8 of 10) | ff_70C_3v6 (10 samples) |
|---|---|---|---|
| L0 | 0.30 % | 0.32 % | 0.31 % |
| L1 | 3.76 % | 4.50 % | 3.58 % |
| L2 | 5.06 % | 5.42 % | 4.50 % |
| L2 offset, largest | 10.3 mV | 10.4 mV | 10.2 mV |

The impulse_l2 row (5 %) fails at tt_27C_3v0 and ss_0C_2v5, both in sample 6, whose L1 is also the
worst. On the schematic with 36 PU output stages the same seeds gave 3.59 % (tt), 3.54 % (ss) and
3.60 % (ff) (run imp3_tt10 and the others of doc/notes, all-pass gain spread under mismatch). The
samples' offsets agree with the schematic's to a few percent, so the draws are the same. What moved
the worst sample by about 1.5 % has not been analysed yet. Candidates are the output stages'
larger tails, whose gm3/gm5/gm4 ratio now sees the drawn core's l1 load and the extracted coupling
between the sections, and the drawn wells, which are about twice the cells' estimates on every gm
source. The sensitivity script (make sensitivity) runs on the schematic and should be repeated
with the extracted core before the next attempt.

Recorded attempts at the impulse rows under mismatch: the three like output stages with 16-finger
arrays (schematic, met), gm2's tails as four arrays (schematic, undone, doc/notes all-pass gain
spread under mismatch), and this run on the drawn core (extracted, L2 missed).
