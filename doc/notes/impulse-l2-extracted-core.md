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
schematic of this revision misses as well: `signoff sim signoff/lagwell.toml impulse --corner
tt_27C_3v0 --samples 10 --schematic` at commit 8cf378e read L2 5.24 % in sample 5, with the other
nine samples between 1.67 and 3.29 % and L1 at most 3.51 %. The extraction draws other samples (its
devices come in another order), but in both runs one sample stands well above the rest. So the
shift comes from the merged schematic, not from the drawn core: from the bias rework (its start-up
and Gilbert tails share pbias and nbias with the sections) or from the 42 PU output stages, whose
gm3, gm5 and gm4 tails carry more of the section gain's spread. The sensitivity run on the
merged schematic, with the bias's own devices as groups, cleared both (note: L2 under mismatch,
the outlying sample). The section-gain sigma is unchanged, and the new draws put two sections of
the same sign into one sample.

Recorded attempts at the impulse rows under mismatch: the three like output stages with 16-finger
arrays (schematic, met), gm2's tails as four arrays (schematic, undone, doc/notes all-pass gain
spread under mismatch), and this run on the drawn core (extracted, L2 missed). Attempts 3 and 4,
larger tails in every gm cell, are in the note on the outlying sample.
