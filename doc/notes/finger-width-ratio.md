# Unit current sources drawn as wide fingers

A lowpass first came up with its output common mode 73 mV above vcm, and the CMFB ran out of range.
The bench's reference diodes used 10 um fingers while the PU and NU units are 1 um wide. A narrow
thick-oxide finger carries about 15 % more current per um (pMOS) or 25 % less (nMOS) than a wide
one, so the fixed sinks came out at 0.60 nA against 0.92 nA of source current. A two-unit device
drawn as one 2 um finger carried 2.33 units for the same reason.

Fix: every device that copies a unit current is drawn as N fingers of 1 um (`w=N u`, `ng=N`),
reference diodes included, so a current ratio is a finger count.
