import math

import numpy as np
import pytest

from lagwell import startup

UT_27 = startup.BOLTZMANN_EV * 300.15
TIME = np.linspace(0, 6e-3, 601)


def step(before, inside, start=4e-3, stop=5e-3):
    values = np.full(TIME.size, float(before))
    values[(TIME >= start) & (TIME <= stop)] = inside
    return values


def test_bias_ratio_known_answer():
    drop = step(0.0, UT_27 * math.log(8))
    assert startup.bias_ratio(TIME, drop, 27, 4e-3, 5e-3) == pytest.approx(1.0, rel=1e-6)


def test_bias_ratio_factor_of_two_and_sign():
    drop = step(0.0, 2 * UT_27 * math.log(8))
    assert startup.bias_ratio(TIME, drop, 27, 4e-3, 5e-3) == pytest.approx(2.0, rel=1e-6)
    assert startup.bias_ratio(TIME, -drop, 27, 4e-3, 5e-3) == pytest.approx(-2.0, rel=1e-6)


def test_bias_ratio_reads_its_own_window_and_temperature():
    drop = step(1.0, UT_27 * math.log(8))
    assert startup.bias_ratio(TIME, drop, 27, 4e-3, 5e-3) == pytest.approx(1.0, rel=1e-6)
    assert startup.bias_ratio(TIME, drop, 0, 4e-3, 5e-3) == pytest.approx(300.15 / 273.15, rel=1e-6)


def test_injection_peak_and_floor_in_both_orders():
    rising = np.where(TIME < 4.5e-3, 1e-9, 3e-9)
    falling = np.where(TIME < 4.5e-3, 3e-9, 1e-9)
    for current in (rising, falling):
        assert startup.injection_peak(TIME, current, 4e-3, 5e-3) == pytest.approx(3e-9)
        assert startup.injection_floor(TIME, current, 4e-3, 5e-3) == pytest.approx(1e-9)
    assert startup.injection_peak(TIME, -rising, 4e-3, 5e-3) == pytest.approx(3e-9)
    assert startup.injection_floor(TIME, -rising, 4e-3, 5e-3) == pytest.approx(-3e-9)


def test_leak_bound_adds_magnitudes():
    channel = step(0.0, 2e-13)
    junction = step(0.0, -1e-13)
    assert startup.leak_bound(TIME, [channel, junction], 4e-3, 5e-3) == pytest.approx(3e-13)
    with pytest.raises(startup.StartupError):
        startup.leak_bound(TIME, [], 4e-3, 5e-3)


def test_released_check_in_both_orders():
    supply = np.full(TIME.size, 3.0)
    low = step(3.0, 0.01)
    assert startup.released(TIME, low, supply, 4e-3, 5e-3)
    early = low.copy()
    early[TIME == TIME[(TIME >= 4e-3)][0]] = 3.0
    late = low.copy()
    late[TIME == TIME[(TIME <= 5e-3)][-1]] = 3.0
    assert not startup.released(TIME, early, supply, 4e-3, 5e-3)
    assert not startup.released(TIME, late, supply, 4e-3, 5e-3)


def test_released_leak_fails_when_not_released():
    supply = np.full(TIME.size, 3.0)
    leak = [step(0.0, 1e-13)]
    assert startup.released_leak(TIME, leak, step(3.0, 0.0), supply, 4e-3, 5e-3) == pytest.approx(1e-13)
    with pytest.raises(startup.StartupError):
        startup.released_leak(TIME, leak, np.full(TIME.size, 2.0), supply, 4e-3, 5e-3)


@pytest.mark.parametrize("case", ["nan", "short", "shape", "empty", "window", "backwards", "supply"])
def test_missing_or_garbled_input_fails(case):
    values = np.ones(TIME.size)
    time = TIME
    supply = np.full(TIME.size, 3.0)
    start, stop = 4e-3, 5e-3
    if case == "nan":
        values[450] = np.nan
    elif case == "short":
        time, values, supply = TIME[:450], values[:450], supply[:450]
    elif case == "shape":
        values = values[:-1]
    elif case == "empty":
        time, values, supply = np.array([]), np.array([]), np.array([])
    elif case == "window":
        start, stop = 5e-3, 4e-3
    elif case == "backwards":
        time = TIME[::-1]
    elif case == "supply":
        supply = np.zeros(TIME.size)
    with pytest.raises(startup.StartupError):
        startup.bias_ratio(time, values, 27, start, stop)
        startup.released(time, values, supply, start, stop)
    with pytest.raises(startup.StartupError):
        startup.released(time, values * 0, supply, start, stop)
