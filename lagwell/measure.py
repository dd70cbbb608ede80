"""Pole fits, normalised RMS error and THD of the Lagwell benches."""

import math

import numpy as np
from scipy import optimize

from . import laguerre


class MeasureError(ValueError):
    pass


def _check(name, *arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: empty or non-finite data")


def fit_pole_ac(freq, response, low=10.0, high=1000.0):
    """Least-squares one-pole fit G/(1 + j f/fp) of a complex frequency response; returns (fp, G)."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    _check("fit_pole_ac", freq, response)
    band = (freq >= low) & (freq <= high)
    if band.sum() < 4:
        raise MeasureError(f"fit_pole_ac: fewer than 4 points from {low} to {high} Hz")
    f = freq[band]
    h = response[band]

    def residual(x):
        gain, pole = x
        error = h - gain / (1 + 1j * f / pole)
        weight = np.abs(h)
        return np.concatenate([error.real / weight, error.imag / weight])

    start = [float(np.copysign(abs(h[0]), h[0].real)), _corner_guess(f, h)]
    fit = optimize.least_squares(residual, start, bounds=([-np.inf, 1e-3], [np.inf, 1e9]), x_scale="jac")
    if not fit.success:
        raise MeasureError(f"fit_pole_ac: {fit.message}")
    gain, pole = fit.x
    return float(pole), float(gain)


def _corner_guess(f, h):
    below = np.nonzero(np.abs(h) < abs(h[0]) / math.sqrt(2))[0]
    return float(f[below[0]]) if below.size else float(f[-1])


def supply_power_uw(current, voltage):
    """Power that a supply delivers, in uW, from the average current through its voltage source and
    the average voltage across it. ngspice counts a source's current from its + node through the
    source, so a supply that delivers power reads a negative current; a positive one is a flipped
    sign or a source that takes power in, and fails."""
    if not (math.isfinite(current) and math.isfinite(voltage)) or current >= 0 or voltage <= 0:
        raise MeasureError(f"supply_power_uw: {current} A at {voltage} V is not a supply delivering power")
    return -current * voltage * 1e6


def nrmse(measured, ideal):
    """rms of the error over rms of the ideal response, in percent."""
    measured = np.asarray(measured, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    _check("nrmse", measured, ideal)
    scale = math.sqrt(np.mean(ideal**2))
    if scale == 0:
        raise MeasureError("nrmse: ideal response is zero in the window")
    return 100.0 * math.sqrt(np.mean((measured - ideal) ** 2)) / scale


def positive_gain(measured, reference):
    """Magnitude of the least-squares gain of reference onto measured. An inverted output keeps a
    positive gain, so its error doubles instead of vanishing."""
    denominator = float(np.dot(reference, reference))
    if denominator == 0:
        raise MeasureError("positive_gain: reference is zero")
    return abs(float(np.dot(measured, reference)) / denominator)


def uniform(t, y, step):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    _check("uniform", t, y)
    if np.any(np.diff(t) <= 0):
        order = np.argsort(t, kind="stable")
        t, y = t[order], y[order]
        keep = np.concatenate([[True], np.diff(t) > 0])
        t, y = t[keep], y[keep]
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, y)


def baseline(t, y, before):
    pre = (t < before) & (t > before - 2e-3)
    if pre.sum() < 3:
        raise MeasureError("baseline: fewer than 3 samples in the 2 ms before the first spike")
    return float(np.mean(y[pre]))


class LaguerreFit:
    """Fits of the channel's L0, L1 and L2 to the ideal chain driven by the applied input.

    The gain is fitted on L0 and held for L1 and L2, each of which gets only its own pole, so a wrong
    all-pass gain shows as error. The gain cannot go negative, so an inverted output fails."""

    def __init__(self, t, u, first, last, p_guess=2 * math.pi * 100):
        self.t = np.asarray(t, dtype=float)
        self.u = np.asarray(u, dtype=float)
        self.first = first
        self.last = last
        self.p_guess = p_guess

    def window(self, p):
        return (self.t >= self.first) & (self.t <= self.last + 10.0 / p)

    def ideal(self, order, p):
        return laguerre.response(order, self.t, self.u, p)

    def fit_pole(self, order, y, gain=None):
        def cost(log_p):
            p = math.exp(log_p)
            reference = self.ideal(order, p)
            mask = self.window(p)
            g = positive_gain(y[mask], reference[mask]) if gain is None else gain
            return float(np.mean((y[mask] - g * reference[mask]) ** 2))

        centre = math.log(self.p_guess)
        grid = np.linspace(centre - 0.7, centre + 0.7, 29)
        costs = [cost(x) for x in grid]
        best = int(np.argmin(costs))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
        result = optimize.minimize_scalar(cost, bounds=(low, high), method="bounded",
                                          options={"xatol": 1e-5})
        p = math.exp(result.x)
        reference = self.ideal(order, p)
        mask = self.window(p)
        if gain is None:
            gain = positive_gain(y[mask], reference[mask])
        return p, gain, nrmse(y[mask], gain * reference[mask])

    def fit_all(self, outputs):
        """outputs: sequence of L0, L1, L2 samples (baseline removed). Returns a list of
        (pole_hz, gain, nrmse_pct), the gain of L1 and L2 being the one fitted on L0."""
        results = []
        p0, gain, error = self.fit_pole(0, outputs[0])
        results.append((p0 / (2 * math.pi), gain, error))
        for order in (1, 2):
            p, _, error = self.fit_pole(order, outputs[order], gain=gain)
            results.append((p / (2 * math.pi), gain, error))
        return results


def weighted_nrmse(t, output, references, weights, first, last):
    """Summed output against the weighted sum of references, one fitted gain held positive, DC
    removed, over the span from the first spike to `last`."""
    t = np.asarray(t, dtype=float)
    mask = (t >= first) & (t <= last)
    target = sum(w * np.asarray(r, dtype=float) for w, r in zip(weights, references))
    measured = np.asarray(output, dtype=float)[mask]
    target = target[mask]
    measured = measured - measured.mean()
    target = target - target.mean()
    gain = positive_gain(measured, target)
    return nrmse(measured, gain * target), gain


def thd_dbc(t, y, frequency, periods=2, harmonics=9, points_per_period=1024):
    """THD of the last `periods` periods of a transient, in dBc."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    _check("thd_dbc", t, y)
    span = periods / frequency
    if t[-1] - t[0] < span * 0.999:
        raise MeasureError("thd_dbc: record shorter than the analysed periods")
    step = span / (periods * points_per_period)
    grid = t[-1] - span + step * np.arange(periods * points_per_period)
    sampled = np.interp(grid, t, y)
    spectrum = np.abs(np.fft.rfft(sampled - sampled.mean()))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("thd_dbc: no fundamental")
    distortion = math.sqrt(sum(spectrum[periods * k] ** 2 for k in range(2, harmonics + 1)))
    if distortion == 0:
        return -300.0
    return 20 * math.log10(distortion / fundamental)


def worst(values, larger_is_worse=True):
    """The worst of named figures, as (name, value); ties go to the name that sorts first."""
    if not values:
        raise MeasureError("worst: no values")
    pick = max if larger_is_worse else min
    items = sorted(values.items())
    return pick(items, key=lambda item: item[1])
