import pytest

from lagwell import bench, measure

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
iavg                =  -7.18235e-07 from=  5.000000e-03 to=  1.500000e-02
vavg                =  3.000000e+00 from=  5.000000e-03 to=  1.500000e-02
"""


def test_measured_reads_the_value():
    assert bench.measured(LOG, "iavg") == pytest.approx(-7.18235e-07)
    assert bench.measured(LOG, "vavg") == pytest.approx(3.0)


def test_measured_missing_value_fails():
    with pytest.raises(bench.BenchError):
        bench.measured(LOG, "vcm_v")


def test_measured_repeated_value_fails():
    with pytest.raises(bench.BenchError):
        bench.measured(LOG + "iavg = -7.2e-07\n", "iavg")


def test_measured_garbled_value_fails():
    with pytest.raises(bench.BenchError):
        bench.measured("iavg = failed\n", "iavg")


def test_measured_does_not_take_a_longer_name():
    with pytest.raises(bench.BenchError):
        bench.measured("iavg_hot = 1.0\n", "iavg")


def test_supply_power_known_answer():
    assert measure.supply_power_uw(-718.2e-9, 3.0) == pytest.approx(2.1546)


def test_supply_power_flipped_sign_fails():
    with pytest.raises(measure.MeasureError):
        measure.supply_power_uw(718.2e-9, 3.0)


def test_supply_power_doubles_with_the_current():
    assert measure.supply_power_uw(-2 * 718.2e-9, 3.0) == pytest.approx(2 * 2.1546)


def test_supply_power_from_the_power_log():
    power = measure.supply_power_uw(bench.measured(LOG, "iavg"), bench.measured(LOG, "vavg"))
    assert power == pytest.approx(2.154705)


def test_supply_power_needs_a_number():
    with pytest.raises(measure.MeasureError):
        measure.supply_power_uw(float("nan"), 3.0)
