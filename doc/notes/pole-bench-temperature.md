# Pole bench trimmed at every temperature

The pole bench chooses one trim code at 27 C and 3.0 V and then measures the L0 pole at the
point's temperature and supply. Its first runs gave codes 17, 16 and 14 at 0, 27 and 70 C for the
same process corner, and a spread of only 99.8 to 101.2 Hz at tt_27C_3v0 (schematic).

The cause is the order of the control lines. `option temp=27` came before `alterparam` and
`reset`, and `reset` takes the deck's `.temp` again, so the code search ran at the point's own
temperature and the bench trimmed the channel afresh at every temperature. The supply was not
affected, because `alterparam vdd` is applied by the same `reset`.

Fix: `option temp` now follows `reset`. A run at tt_27C_3v0 with 3.0 V then chose code 16 at both
0 and 70 C and read 101.9 and 96.8 Hz.
