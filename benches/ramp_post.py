"""Ramp bench: common-mode settling of every output after a 100 us supply ramp."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from lagwell import raw  # noqa: E402

BOLTZMANN_EV = 8.617333e-5
NEVER = 100.0
OUTPUTS = ("cm_l0", "cm_l1", "cm_l2", "cm_out")


def window_mean(t, y, start, stop):
    mask = (t >= start) & (t <= stop)
    if mask.sum() < 3:
        raise ValueError(f"fewer than 3 samples from {start} to {stop} s")
    return float(np.mean(y[mask]))


def main():
    vectors = raw.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "ramp.raw"))
    t = raw.vector(vectors, "time")
    ut = BOLTZMANN_EV * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    ratio = window_mean(t, raw.vector(vectors, "vr"), 90e-3, 100e-3) / (ut * math.log(8))
    vcm = window_mean(t, raw.vector(vectors, "vcm"), 90e-3, 100e-3)
    print(f"bias ratio {ratio:.4f}, vcm {vcm:.4f} V", file=sys.stderr)
    for name in OUTPUTS:
        y = raw.vector(vectors, name)
        final = window_mean(t, y, 90e-3, 100e-3)
        drift = window_mean(t, y, 95e-3, 100e-3) - window_mean(t, y, 90e-3, 95e-3)
        outside = np.nonzero(np.abs(y - final) > 5e-3)[0]
        settle = t[outside[-1]] * 1e3 if outside.size else 0.0
        healthy = 0.7 <= ratio <= 1.3 and abs(final - vcm) <= 0.1 and abs(drift) < 0.5e-3
        healthy = healthy and (outside.size == 0 or t[outside[-1]] < 90e-3)
        print(f"{name}: final {final:.4f} V, drift {drift * 1e3:.3f} mV, settled {settle:.3f} ms",
              file=sys.stderr)
        print(f"cm_settle_ms = {settle if healthy else NEVER:.4g}")


if __name__ == "__main__":
    main()
