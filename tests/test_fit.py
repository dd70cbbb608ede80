import math

import numpy as np
import pytest

from lagwell import laguerre, measure, raw

POLE_HZ = 1 / (2 * math.pi * 159.155e3 * 10e-9)


def test_ac_fit_recovers_rc_pole(ngspice_case):
    folder = ngspice_case("rc_ac.sp")
    vectors = raw.read_raw(folder / "rc_ac.raw")
    pole, gain = measure.fit_pole_ac(raw.vector(vectors, "frequency"), raw.vector(vectors, "v(out)"))
    assert abs(pole / POLE_HZ - 1) < 0.005
    assert abs(gain - 1) < 0.005


def test_impulse_fit_recovers_rc_pole(ngspice_case):
    folder = ngspice_case("rc_pulse.sp")
    vectors = raw.read_raw(folder / "rc_pulse.raw")
    t, y = measure.uniform(raw.vector(vectors, "time"), raw.vector(vectors, "v(out)"), 5e-6)
    _, u = measure.uniform(raw.vector(vectors, "time"), raw.vector(vectors, "v(in)"), 5e-6)
    # the RC is p/(s+p), so L0 with gain sqrt(p/2)
    fit = measure.LaguerreFit(t, u, 1e-3, 1e-3)
    pole, gain, error = fit.fit_all([y, y, y])[0]
    assert abs(pole / POLE_HZ - 1) < 0.005
    assert abs(gain / math.sqrt(math.pi * POLE_HZ) - 1) < 0.01
    assert error < 0.5


def test_pole_fit_tells_a_factor_of_two():
    freq = np.logspace(0, 4, 200)
    pole, _ = measure.fit_pole_ac(freq, 1 / (1 + 1j * freq / 200.0))
    assert abs(pole - 200.0) < 0.5


def test_pole_fit_needs_points():
    with pytest.raises(measure.MeasureError):
        measure.fit_pole_ac([1.0, 2.0], [1.0, 1.0])
