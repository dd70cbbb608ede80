# All-pass output pole at 42.5 kHz

With the diode at 13 units (280 nS) the all-pass output node, loaded by the next section's gm1 and
gm5 gates and a Gilbert quad (about 1.05 pF), sat at 42.5 kHz against the 50 kHz design check.

Fix: tails of 27 PU, a bleeder of 38 NU and the diode at 16 units (345 nS), for 55 kHz. The cost is
about 98 nA a section against the 75 nA allocation, and the output common mode sits about 5 mV
above vcm.
