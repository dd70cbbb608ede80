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


def write_ascii_raw(path, variables, points):
    """A real transient raw file in ngspice's ASCII form: VARIABLES are (name, type) pairs."""
    header = ["Title: t", "Date: d", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(variables)}", f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(variables)]
    values = [f" {i}\t{point[0]}\n" + "".join(f"\t{value}\n" for value in point[1:])
              for i, point in enumerate(points)]
    path.write_text("\n".join(header) + "\nValues:\n" + "".join(values))
    return path


def test_ascii_raw_reads(tmp_path):
    path = write_ascii_raw(tmp_path / "ascii.raw", [("time", "time"), ("v(a)", "voltage")],
                           [(0.0, 1.5), (1e-3, 2.5)])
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
    path = write_ascii_raw(tmp_path / "copy.raw",
                           [("time", "time"), ("v(vr)", "voltage"), ("i(isu)", "current")],
                           [(0.0, 0.05, 2e-12)])
    vectors = raw.read_raw(path)
    assert raw.vector(vectors, "vr")[0] == 0.05
    assert raw.vector(vectors, "isu")[0] == 2e-12
