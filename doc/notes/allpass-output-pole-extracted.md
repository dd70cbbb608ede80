# First all-pass output pole on the drawn core

With the core drawn and extracted, the first all-pass output (l1p, l1n) read about 45 kHz at
tt_27C_3v0 against 67 kHz on the schematic (blocks bench, extracted core, code 16), under the
wideband_pole row's 50 kHz. The l1 nets carry about 200 fF of wiring each in the layout, where the
cells estimated 15 fF, and they drive the second all-pass's five input cells as well.

Fix: the three output stages' tails grew from 36 to 48 PU a side (about 670 nS a side), and the
output sinks from 104 to 140 NU. The extracted core then reads 69.3, 64.7 and 73.5 kHz at
tt_27C_3v0, ss_0C_2v5 and ff_70C_3v6 (blocks bench, `signoff sim ... blocks --corner C`, -3 dB
point). The two sections' output stages add about 115 nA to the channel.

The blocks bench first fitted one pole to the output stage's ratio up to 1 MHz. On the extracted
core that fit read 20 % low (48.3 kHz at ss_0C_2v5 where the response is 3 dB down at 64.7 kHz),
because above a few hundred kHz the probed core node carries the layout's coupling from the
section input. The bench now reads the -3 dB frequency.
