"""Startup bench: bias current against UT ln 8 / R, and the start-up branch current, after each ramp."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from lagwell import raw  # noqa: E402

BOLTZMANN_EV = 8.617333e-5

ut = BOLTZMANN_EV * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
for name in ("startup_fast", "startup_slow"):
    vectors = raw.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.raw"))
    t = raw.vector(vectors, "time")
    settled = t >= t[-1] - 1e-3
    if settled.sum() < 3:
        raise SystemExit(f"{name}: fewer than 3 samples in the last millisecond")
    # the drop across the selected resistance is I R, so this is I over UT ln 8 / R
    ratio = float(np.mean(raw.vector(vectors, "vr")[settled])) / (ut * math.log(8))
    current = float(np.max(np.abs(raw.vector(vectors, "isu")[settled])))
    print(f"iref_ratio = {ratio:.4g}")
    print(f"startup_na = {current * 1e9:.4g}")
