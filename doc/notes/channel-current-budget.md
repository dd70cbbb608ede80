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
