"""Blocks bench: all-pass gain at 10 Hz and the pole of every wide-band node.

An all-pass output is (gm3 core - gm5 in)/(gm4 + s C), so out/(core - in) leaves the output
node's own pole. The summing pole is the roll-off of out/L0 with only weight 0 set."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from lagwell import measure, raw  # noqa: E402


def wideband_pole(freq, ratio):
    normalised = ratio / ratio[np.argmin(np.abs(freq - 100.0))]
    pole, _ = measure.fit_pole_ac(freq, normalised, low=100.0, high=1e6)
    return pole


vectors = raw.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "blocks.raw"))
freq = raw.vector(vectors, "frequency")
l0, l1, l2 = (raw.vector(vectors, name) for name in ("l0", "l1", "l2"))
at_10hz = np.argmin(np.abs(freq - 10.0))
print(f"ap_gain = {abs(l1[at_10hz] / l0[at_10hz]):.4g}")
print(f"ap_gain = {abs(l2[at_10hz] / l1[at_10hz]):.4g}")
for core, section_in, section_out in (("core1", l0, l1), ("core2", l1, l2)):
    stage = section_out / (raw.vector(vectors, core) - section_in)
    print(f"wideband_pole_khz = {wideband_pole(freq, stage) / 1e3:.4g}")
print(f"wideband_pole_khz = {wideband_pole(freq, raw.vector(vectors, 'out') / l0) / 1e3:.4g}")
