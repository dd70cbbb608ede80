# All-pass gain of 0.972

The all-pass gain at 10 Hz came out at 0.972 with gm3, gm5 and the diode at the planned currents.
The degenerated pMOS pairs have a slope factor of about 1.58 and the nMOS diode about 1.43, so equal
currents do not give equal transconductances. One bleeder unit moves the diode current by 7 %,
which is too coarse to trim alone.

Fix: tail and bleeder were resized together (tail 22 PU, bleeder 31 NU gave 0.999). The output-pole
fix below moved them again.
