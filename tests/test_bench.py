import pytest

from lagwell import bench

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
