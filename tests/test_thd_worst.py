import math

import numpy as np
import pytest

from lagwell import measure


def test_thd_of_known_third_harmonic():
    t = np.sort(np.concatenate([np.linspace(0, 0.16, 7001), np.random.default_rng(3).uniform(0, 0.16, 500)]))
    y = np.sin(2 * math.pi * 50 * t) + 0.01 * np.sin(2 * math.pi * 150 * t)
    assert measure.thd_dbc(t, y, 50) == pytest.approx(-40.0, abs=0.1)


def test_thd_tells_second_from_third_and_a_factor_of_two():
    t = np.linspace(0, 0.16, 20001)
    y = np.sin(2 * math.pi * 50 * t) + 0.02 * np.sin(2 * math.pi * 100 * t)
    assert measure.thd_dbc(t, y, 50) == pytest.approx(-33.98, abs=0.1)


def test_thd_needs_the_periods():
    t = np.linspace(0, 0.01, 100)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(t, np.sin(t), 50)


def test_worst_of_two_corners_in_both_orders():
    first = {"ss_0C_2v5": 4.2, "ff_70C_3v6": 2.1}
    second = dict(reversed(list(first.items())))
    assert measure.worst(first) == measure.worst(second) == ("ss_0C_2v5", 4.2)
    assert measure.worst(first, larger_is_worse=False) == measure.worst(second, larger_is_worse=False)
    assert measure.worst(second, larger_is_worse=False) == ("ff_70C_3v6", 2.1)


def test_worst_needs_values():
    with pytest.raises(measure.MeasureError):
        measure.worst({})
