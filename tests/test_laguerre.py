import math

import numpy as np
import pytest
from scipy.integrate import trapezoid

from lagwell import laguerre, measure

P = 2 * math.pi * 100
STEP = 2e-6
T = np.arange(0, 0.03, STEP)
U = laguerre.pulse(T, 1e-3, 100e-6, 0.05, 10e-6)


def chain(output_pole=None):
    return [laguerre.response(order, T, U, P, output_pole) for order in laguerre.ORDERS]


def fit(outputs):
    return measure.LaguerreFit(T, U, 1e-3, 1e-3).fit_all(outputs)


def test_equation_4_3_is_orthonormal():
    t = np.arange(0, 40 / P, 1e-5)
    for i in laguerre.ORDERS:
        for j in laguerre.ORDERS:
            value = trapezoid(laguerre.laguerre(i, t, P) * laguerre.laguerre(j, t, P), t)
            assert abs(value - (i == j)) < 2e-3


def test_chain_matches_equation_4_3_for_a_short_pulse():
    t = np.arange(0, 0.03, 1e-6)
    impulse = np.zeros_like(t)
    impulse[1000] = 1 / 1e-6
    for order in laguerre.ORDERS:
        y = laguerre.response(order, t, impulse, P)
        expected = laguerre.laguerre(order, t - t[1000], P)
        assert np.max(np.abs(y[1100:] - expected[1100:])) < 0.01 * math.sqrt(2 * P)


def test_exact_set_passes():
    results = fit(chain())
    for pole, gain, error in results:
        assert abs(pole - 100) < 0.1
        assert error < 0.1


def test_sign_swap_fails():
    outputs = chain()
    outputs[1] = -outputs[1]
    assert fit(outputs)[1][2] > 50


def test_order_swap_fails():
    outputs = chain()
    outputs[1], outputs[2] = outputs[2], outputs[1]
    results = fit(outputs)
    assert max(results[1][2], results[2][2]) > 20


def test_inverted_channel_fails():
    results = fit([-y for y in chain()])
    assert all(error > 150 for _, _, error in results)


def test_scaled_all_pass_gain_shows():
    outputs = chain()
    outputs[1] = 1.1 * outputs[1]
    outputs[2] = 1.21 * outputs[2]
    results = fit(outputs)
    assert results[1][2] > 5
    assert results[2][2] > 10


def test_10khz_output_pole_reads_4p9_percent_at_l1():
    results = fit(chain(output_pole=2 * math.pi * 10e3))
    assert results[1][2] == pytest.approx(4.9, abs=0.3)
    assert results[2][2] > results[1][2]


def test_window_is_ten_time_constants():
    window = measure.LaguerreFit(T, U, 1e-3, 1e-3).window(P)
    span = T[window][-1] - T[window][0]
    assert span == pytest.approx(10 / P, abs=2 * STEP)


def test_nrmse_definition():
    ideal = np.sin(np.linspace(0, 20, 1000))
    assert measure.nrmse(1.1 * ideal, ideal) == pytest.approx(10.0, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.nrmse(ideal, np.zeros_like(ideal))


def test_weighted_sum_sign_and_gain():
    references = chain()
    weights = [40, 20, 10]
    target = sum(w * r for w, r in zip(weights, references))
    error, gain = measure.weighted_nrmse(T, 3 * target + 0.2, references, weights, 1e-3, 0.02)
    assert error < 0.01 and gain == pytest.approx(3, rel=1e-6)
    error, gain = measure.weighted_nrmse(T, -target, references, weights, 1e-3, 0.02)
    assert error > 199
    swapped = [40, -20, 10]
    error, _ = measure.weighted_nrmse(T, target, references, swapped, 1e-3, 0.02)
    assert error > 10
