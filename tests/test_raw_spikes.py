import numpy as np
import pytest

from lagwell import raw, spikes


def test_garbled_raw_fails(ngspice_case, tmp_path):
    folder = ngspice_case("rc_ac.sp")
    text = (folder / "rc_ac.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(text[: len(text) // 2])
    with pytest.raises(raw.RawFileError):
        raw.read_raw(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(text.replace(b"No. Points", b"No. Pints"))
    with pytest.raises(raw.RawFileError):
        raw.read_raw(garbled)
    with pytest.raises(raw.RawFileError, match="not in the raw file"):
        raw.vector(raw.read_raw(folder / "rc_ac.raw"), "v(missing)")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read_raw(tmp_path / "none.raw")


def test_ascii_raw_reads(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\n"
                    "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                    "Values:\n 0\t0.0\n\t1.5\n 1\t1e-3\n\t2.5\n")
    vectors = raw.read_raw(path)
    assert list(vectors["v(a)"]) == [1.5, 2.5]


@pytest.mark.parametrize("seed", range(200))
def test_spikes_never_closer_than_2ms(seed):
    times = spikes.spike_times(seed, 0.2)
    assert np.all(np.diff(times) >= 2e-3)
    points = spikes.pwl_points(times)
    stamps = [t for t, _ in points[1:]]
    assert all(b > a for a, b in zip(stamps, stamps[1:]))


def test_spike_rate_is_50_per_second():
    counts = [len(spikes.spike_times(seed, 1.0, start=0.0)) for seed in range(100)]
    assert np.mean(counts) == pytest.approx(50 * 0.99, rel=0.05)


def test_spike_train_is_fixed_by_seed():
    assert np.array_equal(spikes.spike_times(4, 0.2), spikes.spike_times(4, 0.2))


def test_plain_copy_is_found_by_its_let_name(tmp_path):
    path = tmp_path / "copy.raw"
    path.write_text("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\n"
                    "No. Variables: 3\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n"
                    "\t1\tv(vr)\tvoltage\n\t2\ti(isu)\tcurrent\nValues:\n 0\t0.0\n\t0.05\n\t2e-12\n")
    vectors = raw.read_raw(path)
    assert raw.vector(vectors, "vr")[0] == 0.05
    assert raw.vector(vectors, "isu")[0] == 2e-12
