# First all-pass output pole on the drawn core

With the core drawn and extracted, the first all-pass output (l1p, l1n) read about 45 kHz at
tt_27C_3v0 against 67 kHz on the schematic (blocks bench, extracted core, code 16), under the
wideband_pole row's 50 kHz. The l1 nets carry about 210 fF of wiring each in the layout, where the
cells estimated 15 fF, and they drive the second all-pass's five input cells as well.

A first fix gave the three output stages 48 PU tails a side. The extracted core then read 69.3,
64.7 and 73.5 kHz at tt_27C_3v0, ss_0C_2v5 and ff_70C_3v6, but the power bench read 2.29 uW at
tt_27C_3v0, over the power row's 2.2 uW.

Fix: 42 PU tails a side (about 590 nS), 120 NU of fixed output sink and 6 NU under the output
loop, which keeps 4.8 nA of range for the tail-to-sink imbalance. The extracted core reads 62.3 kHz
at tt_27C_3v0 and 66.0 kHz at ff_70C_3v6 (blocks bench), and the power bench 2.09 uW at tt_27C_3v0.

The blocks bench first fitted one pole to the output stage's ratio up to 1 MHz. On the extracted
core that fit read 20 % low (48.3 kHz at ss_0C_2v5 where the response is 3 dB down at 64.7 kHz,
48 PU tails), because above a few hundred kHz the probed core node carries the layout's coupling
from the section input. The bench now reads the -3 dB frequency.
