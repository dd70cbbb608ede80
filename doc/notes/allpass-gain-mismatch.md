# All-pass gain spread under mismatch

The impulse bench with its 10 mismatch samples at tt_27C_3v0 (schematic, before the gm cell was
changed for THD) read L0 at 1.22 to 1.36 %, but L1 at 3.3 to 13.6 % and L2 at 5.1 to 16.7 %, with
fitted L1 poles from 80.5 to 102.1 Hz. The nominal run reads 2.6 and 3.6 %.

The expected cause, worked from the kit's mismatch figures, is the gm cell's tail, one PU unit of 1
um by 10 um on each side. At the kit's 4.5 mV um for pMOS, a 10 um2 tail has a sigma of about 1.4
mV, or 4 % of its weak-inversion current. The all-pass core's gain gm1/gm2 rests on four tails
against two, so it spreads by about 3.7 % sigma, and L1 = 2 LP - 1 doubles that error. The budget
allows 1 % sigma for the whole all-pass gain.

After the THD fix (note: THD at L2 from the all-pass core), the same run reads L0 at 0.52 to 0.56
%, L1 at 2.4 to 13.7 % and L2 at 5.6 to 33.1 %. The same run with the gm cell's halves at 5 um by
7.9 um read L2 at 5.5 to 31.8 %, so their area is not the cause. How the split degeneration raises
the sensitivity to the tails' mismatch has not been worked out yet.

Not fixed yet. Each tail must become an array of k by k unit fingers (k in parallel, k in series,
so the ratio to the PU reference still holds) of about 250 to 1000 um2, and the bleeder and sinks
need the same check. The impulse rows stand in signoff/pending with these figures.
