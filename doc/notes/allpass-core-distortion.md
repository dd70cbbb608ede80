# THD at L2 from the all-pass core

The thd bench at tt_27C_3v0 (schematic) first read -38.2 dBc at L2, against the limit of -40 dBc.
Probing each node of the same run gave -59.7 dBc at L0, -51.2 dBc at the first all-pass core
(16.1 mV peak), -43.0 dBc at L1, -43.9 dBc at the second core and -38.2 dBc at L2. The core runs
at a gain of 2, so its gm2 cell sees twice the section's input, and the gm cell, with each side's
triode degeneration gated by its own input, was hardly more linear than a bare pair at that swing.

Fix: each side's triode width is split into two halves, one gated by its own input and one by the
opposite input, in the gm cell and in the all-pass output pairs gm3 and gm5. The same run then
read -53.4 dBc.

Side effect: the cross-gated halves carry the full differential input across their gate
capacitance. At 5 um by 7.9 um the second section's two gm1 cells loaded the first all-pass output
enough to pull its pole from 71 to 50 kHz (blocks bench). The gm cell's halves are now 2.5 um by
3.95 um, same W/L: the blocks bench reads 63.5 kHz, the thd bench -51.8 dBc, and the Gm rose by
4 %, taken back with tap0_length (1633 um to 1697 um; impulse L0 pole 99.96 Hz at code 16).
