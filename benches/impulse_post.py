"""Impulse bench: fit each Laguerre output to the ideal chain driven by the applied spike."""

import os
import sys

sys.path.insert(0, os.getcwd())

from lagwell import measure, raw  # noqa: E402

STEP = 2e-6
SPIKE = 3e-3


def main():
    vectors = raw.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "impulse.raw"))
    time = raw.vector(vectors, "time")
    t, u = measure.uniform(time, raw.vector(vectors, "u"), STEP)
    outputs = []
    for name in ("l0", "l1", "l2"):
        _, y = measure.uniform(time, raw.vector(vectors, name), STEP)
        offset = measure.baseline(t, y, SPIKE)
        print(f"{name}_offset_mv = {1e3 * offset:.4g}")
        outputs.append(y - offset)
    fit = measure.LaguerreFit(t, u, SPIKE, SPIKE)
    for order, (pole, gain, error) in enumerate(fit.fit_all(outputs)):
        print(f"l{order}_pole_hz = {pole:.4g}")
        print(f"l{order}_nrmse_pct = {error:.4g}")
    print(f"gain = {fit.fit_all(outputs)[0][1]:.4g}")


if __name__ == "__main__":
    main()
