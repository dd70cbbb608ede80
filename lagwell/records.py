"""Long records of the model at the three corners (make model-records)."""

import argparse
import concurrent.futures
import json
import math
import os
import sys

# one BLAS thread a process, because threads made the model's 6 x 6 steps five times slower
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
from scipy import signal  # noqa: E402

from . import measure, spikes  # noqa: E402
from .bench import commit  # noqa: E402
from .model import Channel  # noqa: E402

CORNERS = (("tt_27C_3v0", "tt", 27, 3.0), ("ss_0C_2v5", "ss", 0, 2.5), ("ff_70C_3v6", "ff", 70, 3.6))
DURATION = 10.0
SEED = 1
STEP = 10e-6
WEIGHTS = (0.04, 0.02, 0.01)
THD_FREQUENCY = 50.0
THD_LEVELS_MV = (2, 5, 10, 20, 50, 100)
BAND = (1.0, 1e3)


def snr_db(channel, times):
    """Noiseless response against the difference that the model's noise makes, DC removed."""
    clean = channel.respond(times, weights=WEIGHTS, step=STEP, duration=DURATION, noise=False)
    noisy = channel.respond(times, weights=WEIGHTS, step=STEP, duration=DURATION, seed=SEED)
    result = {}
    for name in ("l0", "l1", "l2", "out"):
        wanted = getattr(clean, name)
        error = getattr(noisy, name) - wanted
        wanted = wanted - wanted.mean()
        error = error - error.mean()
        power = np.sum(error ** 2)
        if not np.isfinite(power) or power <= 0 or not np.all(np.isfinite(wanted)):
            raise ValueError(f"snr_db: {name} has no noise or a non-finite record")
        result[name] = 10 * math.log10(np.sum(wanted ** 2) / power)
    return result


def thd_sweep(channel):
    """THD of L2 for a 50 Hz sine, eight periods with the last two analysed."""
    time = STEP * np.arange(round(8 / THD_FREQUENCY / STEP) + 1)
    rows = []
    for level in THD_LEVELS_MV:
        vin = level * 1e-3 * np.sin(2 * math.pi * THD_FREQUENCY * time)
        l2 = channel.respond_input(time, vin, noise=False).l2
        rows.append({"peak_mv": float(level), "thd_dbc": measure.thd_dbc(time, l2, THD_FREQUENCY)})
    return rows


def noise_uvrms(channel):
    """L2 noise from 1 Hz to 1 kHz in a record with no input, from its Welch spectrum."""
    time = STEP * np.arange(round(DURATION / STEP) + 1)
    l2 = channel.respond_input(time, np.zeros_like(time), seed=SEED).l2
    frequency, density = signal.welch(l2, fs=1 / STEP, nperseg=2 ** 18, detrend="constant")
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    return math.sqrt(np.trapezoid(density[band], frequency[band])) * 1e6


def corner_records(corner, directory):
    name, process, temp, vdd = corner
    channel = Channel.at_corner(process, vdd=vdd, temp=temp, directory=directory)
    times = spikes.spike_times(SEED, DURATION)
    records = {
        "code": channel.parameters.get("code"),
        "snr_db": snr_db(channel, times),
        "thd_l2": thd_sweep(channel),
        "noise_l2_uvrms": noise_uvrms(channel),
    }
    return name, records, channel.parameters.get("netlist", "unknown")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory", nargs="?", default="build/model")
    args = parser.parse_args()

    corners, netlists = {}, set()
    with concurrent.futures.ProcessPoolExecutor(len(CORNERS)) as pool:
        for name, records, netlist in pool.map(corner_records, CORNERS, [args.directory] * len(CORNERS)):
            corners[name] = records
            netlists.add(netlist)
            print(f"{name}: SNR " + ", ".join(f"{key} {value:.1f} dB" for key, value in records["snr_db"].items())
                  + f"; L2 noise {records['noise_l2_uvrms']:.1f} uVrms", flush=True)

    result = {
        "generator": "lagwell.records",
        "commit": commit(),
        "netlist": ", ".join(sorted(netlists)),
        "spike_rate_hz": spikes.RATE,
        "duration_s": DURATION,
        "seed": SEED,
        "weights_v": list(WEIGHTS),
        "corners": corners,
    }
    path = os.path.join(args.directory, "records.json")
    with open(path, "w") as handle:
        json.dump(result, handle, indent=1)
    print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
