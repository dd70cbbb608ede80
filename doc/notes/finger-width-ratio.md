# Unit current sources drawn as wide fingers

A lowpass first came up with its output common mode 73 mV above vcm, and the CMFB ran out of range.
The bench's reference diodes used 10 um fingers while the PU and NU units are 1 um wide. A narrow
thick-oxide finger carries about 15 % more current per um (pMOS) or 25 % less (nMOS) than a wide
one, so the fixed sinks came out at 0.60 nA against 0.92 nA of source current. A two-unit device
drawn as one 2 um finger carried 2.33 units for the same reason.

Fix: every device that copies a unit current is drawn as N fingers of 1 um (`w=N u`, `ng=N`),
reference diodes included, so a current ratio is a finger count.

The same slip came back in the whole channel. The bias cell's reference devices were still drawn
as 10 um fingers, so every PU copy in the channel ran about 15 % high and every NU copy about 24 %
low. The all-pass diode current, which is the tails' current less the bleeder's, came out far too
large, and the blocks bench read an all-pass gain of 0.576 at tt_27C_3v0 (schematic).

Fix: the bias cell's K pair, mirror, pbias diode and vcm and wcm sources, the Gilbert tail and the
summing bleeders were redrawn as 1 um fingers. The blocks bench then read 1.006 (schematic, tt).
The unit current fell with the pMOS copies, so the impulse bench's L0 pole dropped to 83.0 Hz at
code 16, and the string was retuned from tap0_length = 1967 um to 1633 um, which gives 100.2 Hz
(impulse bench, schematic, tt).
