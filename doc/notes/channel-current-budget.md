# Channel current above the 600 nA target

The power bench reads 1.86 uW at tt_27C_3v0, which is 620 nA from 3.0 V (schematic, run power_tt).
The specification's 2.2 uW is met, but the design target of 600 nA is not. The cell benches at
typical (make cells, bench bias) split it as follows.

| block | cell bench | allocation |
|---|---|---|
| all-pass, each section | 189 nA | 190 nA |
| lowpass | 6.5 nA | 10 nA |
| bias | 119 nA | 110 nA |
| Gilbert cells, all three | 52 nA | 45 nA |

The two all-pass sections together hold their 380 nA, and of that the output stages take 173 nA a
section (three stages of 36 PU a side), because the output pole has to reach 60 kHz at the worst
corner. The excess is in the bias and the Gilbert cells, which are not changed here.

Since then the output stages carry 42 PU tails, because the drawn core's l1 wiring brought the
first all-pass output pole to 45 kHz (doc/notes, first all-pass output pole on the drawn core). That
adds 29 nA a section, and the power bench reads 2.09 uW at tt_27C_3v0, about 700 nA (extracted
core, `signoff sim signoff/lagwell.toml power --corner tt_27C_3v0`). The power row's 2.2 uW is met
with 5 % to spare, and the 600 nA target is missed by about 100 nA. Bringing the bias back to its
110 nA (the reference runs at 46.5 nA instead of 40 nA at code 16, doc/notes bias current share)
and the Gilbert cells to 45 nA would recover about 30 nA; the rest needs a smaller load on l1.

The power bench now runs at the trim code of a typical part (code 14 at tt_27C_3v0), where every
copy runs about 4 % above code 16. There the channel drew 737.7 nA (2.2131 uW), and with the
reference's 40-unit devices it draws 718.2 nA (2.1547 uW, extracted core; note: power at the
typical trim code). The bias cell draws 115.8 nA at code 16 against its 110 nA.
