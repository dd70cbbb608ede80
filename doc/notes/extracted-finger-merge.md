# Extracted core: one device a finger

Magic's extraction of the core gives every drawn 1 um finger its own device: 1149 devices, where
the cells have 16-finger meshes and multi-finger output stages. While the tails were tried at four
times the gate area (64-finger meshes, note on the L2 outlying sample) the count reached 2601, and
an impulse sample at tt_27C_3v0 took 4 to 5 minutes on a loaded machine.

Fix: layout/core_extracted.py merges parallel fingers of one size between the same four nets into
one device of that many fingers, summing width, junction areas and perimeters and giving ng the
finger count, so the model still sees 1 um fingers. The core's netlist for simulation now holds 237
devices. A mesh level's four fingers become one device with one mismatch draw over their whole gate
area, which gives the level's current the same spread as four separate draws. The pex check of
`signoff run signoff/lagwell_core.toml --only lvs,pex` passed on the merged netlist.

The blocks bench at tt_27C_3v0 read wideband_pole 62.28 kHz and allpass_gain 0.9952 on the merged
netlist (extracted core, run blk_r), against 62.3 kHz and 0.9952 unmerged in the CI run at commit
a4ef68e, and took 8 s. With the larger tails, the same bench read 59.07 kHz and 0.9952 both
unmerged and merged.
