"""Startup bench: bias current against UT ln 8 / R, and the start-up branch current, after each event."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from lagwell import raw  # noqa: E402

BOLTZMANN_EV = 8.617333e-5

ut = BOLTZMANN_EV * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)

# raw file, figure name, end of the 1 ms window in which the bias is read
windows = (
    ("startup_fast", "iref_ratio", 5e-3),
    ("startup_fast", "restart_ratio", 16e-3),
    ("startup_slow", "iref_ratio", 15e-3),
    ("startup_ramp100", "slow_ramp_ratio", 105e-3),
)
for name, figure, end in windows:
    vectors = raw.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.raw"))
    t = raw.vector(vectors, "time")
    if t[-1] < end - 1e-6:
        raise SystemExit(f"{name}: run ends at {t[-1]:.4g} s, before {end:.4g} s")
    window = (t >= end - 1e-3) & (t <= end)
    if window.sum() < 3:
        raise SystemExit(f"{name}: fewer than 3 samples in the millisecond before {end:.4g} s")

    # the drop across the selected resistance is I R, so this is I over UT ln 8 / R
    ratio = float(np.mean(raw.vector(vectors, "vr")[window])) / (ut * math.log(8))
    current = float(np.max(np.abs(raw.vector(vectors, "isu")[window])))
    print(f"{figure} = {ratio:.4g}")
    print(f"startup_na = {current * 1e9:.4g}")
