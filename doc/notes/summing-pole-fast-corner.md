# Summing pole below 50 kHz at the fast corner

The first summing load (7.5/10 um diodes at 8.4 nA, 18 NU bleeders) gave 48.1 kHz at ff, 70 C,
3.6 V. The 160 nS figure only allowed for the 0.5 pF comparator load, while the diode gate, the
bleeders and the six quad drains add about 0.15 pF, and gm falls at 70 C.

Fix: 4/5 um diodes and 17 NU bleeders, 9.2 nA a diode. The pole is now 59 kHz at ff and the output
common mode sits about 10 mV above vcm.
