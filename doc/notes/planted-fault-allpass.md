# Planted fault for the model: a first choice that stopped the benches

The circuit fault that moves a figure of the model was first one of the all-pass core's two gm1
cells left out (xgm1b). The core gain fell to 1 and the section's DC gain to about zero, and the
allpass_gain row read 0.098 at tt_27C_3v0 (signoff sim on a patched copy of 8939dce, extracted
core). In CI at f4ab3a3 the fault was not caught: signoff reported that no item of the row went from
pass to fail, because one of its three runs gave no value. At ss_0C_2v5 the blocks bench stopped
with "the wide-band ratio never falls 3 dB" (with the core gain at 1, the core and the section input
cancel in out/(core - in)), and the model bench's trim search lost its operating point.

Fix: the planted slip is now the gm cell's own-input degeneration halves drawn at half width
(tests/faults, gm degeneration half). The second all-pass's gain then reads 0.82 to 0.83 at the
three corners, every bench runs, and allpass_gain misses at each corner (signoff sim of blocks and
model on a patched copy of e40a742, extracted core). The model bench reads the same gain from the
model's parameters.
