# All-pass output pole read as 61 Hz

The blocks bench printed one wide-band pole of 0.061 kHz. The measurement was wrong, not the
circuit. It divided the section output by core/input - 1, which leaves a factor of the section
input (with its own 100 Hz pole) in the ratio. The output node gives out = (core - input)/(1 + s/p),
so the bench now divides by core - input. The three wide-band poles then read 67.0 to 93.4 kHz (blocks bench,
schematic, tt_27C_3v0).
