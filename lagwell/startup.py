"""Start-up measurements: bias ratio, start-up injection and the release check, each in a time window."""

import math

import numpy as np

BOLTZMANN_EV = 8.617333e-5
K = 8

# wake is released when it stays below this fraction of the supply
RELEASED_FRACTION = 0.1


class StartupError(ValueError):
    pass


def window(time, values, start, stop):
    """The samples of values from start to stop, after checking the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise StartupError(f"time has shape {time.shape}, values {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise StartupError("non-finite samples")
    if not stop > start:
        raise StartupError(f"window from {start} to {stop} s is empty")
    if time.size == 0 or time[-1] < stop:
        raise StartupError(f"record ends before {stop} s")
    if np.any(np.diff(time) < 0):
        raise StartupError("time runs backwards")
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 3:
        raise StartupError(f"fewer than 3 samples from {start} to {stop} s")
    return values[mask]


def bias_ratio(time, drop, temp_c, start, stop):
    """Mean drop across the selected resistance in the window, over UT ln K.

    The drop is I R with R the resistance in the same run, so this is I over UT ln K / R."""
    ut = BOLTZMANN_EV * (temp_c + 273.15)
    return float(np.mean(window(time, drop, start, stop))) / (ut * math.log(K))


def injection_peak(time, current, start, stop):
    """Largest magnitude of the current in the window."""
    return float(np.max(np.abs(window(time, current, start, stop))))


def injection_floor(time, current, start, stop):
    """Smallest injection in the window, signed, so a current of the wrong sign reads below zero."""
    return float(np.min(window(time, current, start, stop)))


def leak_bound(time, components, start, stop):
    """Largest sum of the magnitudes of several currents in the window."""
    if not components:
        raise StartupError("no leakage components")
    total = sum(np.abs(window(time, part, start, stop)) for part in components)
    return float(np.max(total))


def released(time, sense, supply, start, stop):
    """True when the sense node stays below its released level throughout the window."""
    sense = window(time, sense, start, stop)
    supply = window(time, supply, start, stop)
    if np.any(supply <= 0):
        raise StartupError("supply at or below zero in the window")
    return bool(np.all(sense <= RELEASED_FRACTION * supply))


def released_leak(time, components, sense, supply, start, stop):
    """leak_bound in the window, which must find the start-up released."""
    if not released(time, sense, supply, start, stop):
        raise StartupError(f"start-up not released from {start} to {stop} s")
    return leak_bound(time, components, start, stop)
