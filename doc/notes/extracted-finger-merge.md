# Extracted core: one device a finger

With the tails at four times the gate area, Magic's extraction of the core held 2601 devices,
because it gives every drawn 1 um finger its own device, where the schematic has one multi-finger
device for each level of a mesh and for each output-stage tail level (299 devices in all). The
channel benches slowed with it: an impulse sample at tt_27C_3v0 took 4 to 5 minutes on a loaded
machine, against 2 minutes before.

Fix: layout/core_extracted.py merges parallel fingers of one size between the same four nets into
one device of that many fingers, summing width, junction areas and perimeters, and giving ng the
finger count, so the model sees 1 um fingers as before. The merged netlist has the schematic's 267
MOS devices plus the capacitors. Each merged device takes one mismatch draw over its whole gate
area, as the schematic's multi-finger devices do, which for the level's current is the same spread
as its fingers' separate draws. The pex check of `signoff run signoff/lagwell_core.toml --only
lvs,pex` passes on it.

The blocks bench at tt_27C_3v0 read the same figures before and after the merge (wideband_pole
59.07 kHz, allpass_gain 0.9952, extracted core), and took 19 s after it. The impulse bench over the
three corners with 10 samples each then ran in about 9 minutes on four cores.
