"""Spike-train benches: the Laguerre outputs against the ideal chain, and the summed output.

spikes: lag_nrmse_pct (worst of L0 to L2 at their fitted poles, gain fitted on L0) and out_nrmse_pct
(summed output against the weighted sum of ideal functions at the L0 pole, one positive gain).
weights: sum_nrmse_pct, the summed output against the weighted sum of the channel's own L0 to L2.
Both take every rms over the span from the first spike to 10/p after the last.
"""

import math
import os
import sys

sys.path.insert(0, os.getcwd())

from lagwell import laguerre, measure, raw, spikes  # noqa: E402

STEP = 2e-6
WEIGHT_SETS = {1: (40, 20, 10), 2: (40, -40, 0), 3: (10, -20, 40)}


def load(bench, include):
    folder = os.environ["SIGNOFF_DIR"]
    vectors = raw.read_raw(os.path.join(folder, f"{bench}.raw"))
    time = raw.vector(vectors, "time")
    t, u = measure.uniform(time, raw.vector(vectors, "u"), STEP)
    starts = spikes.read_starts(include)
    signals = {}
    for name in ("l0", "l1", "l2", "out"):
        _, y = measure.uniform(time, raw.vector(vectors, name), STEP)
        signals[name] = y - measure.baseline(t, y, starts[0])
    return t, u, starts, signals


def spikes_bench():
    t, u, starts, signals = load("spikes", "benches/spike_train_200ms.inc")
    fit = measure.LaguerreFit(t, u, starts[0], starts[-1])
    results = fit.fit_all([signals["l0"], signals["l1"], signals["l2"]])
    errors = {}
    for order, (pole, _, error) in enumerate(results):
        print(f"l{order}_pole_hz = {pole:.4g}")
        errors[f"l{order}"] = error
    _, worst = measure.worst(errors)
    print(f"lag_nrmse_pct = {worst:.4g}")
    p = 2 * math.pi * results[0][0]
    ideal = [laguerre.response(order, t, u, p) for order in laguerre.ORDERS]
    last = starts[-1] + 10 / p
    error, _ = measure.weighted_nrmse(t, signals["out"], ideal, WEIGHT_SETS[1], starts[0], last)
    print(f"out_nrmse_pct = {error:.4g}")


def weights_bench():
    weight_set = int(float(os.environ["SIGNOFF_WSET"]))
    t, _, starts, signals = load("weights", "benches/spike_train_100ms.inc")
    own = [signals["l0"], signals["l1"], signals["l2"]]
    last = starts[-1] + 10 / (2 * math.pi * 100)
    error, _ = measure.weighted_nrmse(t, signals["out"], own, WEIGHT_SETS[weight_set], starts[0], last)
    print(f"sum_nrmse_pct = {error:.4g}")


if __name__ == "__main__":
    {"spikes": spikes_bench, "weights": weights_bench}[sys.argv[1]]()
