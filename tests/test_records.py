import math
from collections import namedtuple

import numpy as np
import pytest

from lagwell import records

Record = namedtuple("Record", "time l0 l1 l2 out")


class Stub:
    """A channel whose noise is a tone of known size on a tone of known size."""

    def __init__(self, noise_scale, white=None):
        self.noise_scale, self.white = noise_scale, white

    def respond(self, times, weights, step, duration, noise=True, seed=1):
        time = step * np.arange(round(duration / step))
        clean = np.sin(2 * math.pi * 10 * time)
        wanted = [clean, 2 * clean, 0.5 * clean, clean]
        if noise:
            wanted = [w + self.noise_scale * np.sin(2 * math.pi * 37 * time) for w in wanted]
        return Record(time, *wanted)

    def respond_input(self, time, vin, seed=1, noise=True):
        level = np.random.default_rng(seed).normal(0, math.sqrt(self.white / (2 * records.STEP)), time.size)
        return Record(time, level, level, level, level)


def test_snr_of_known_tones(monkeypatch):
    monkeypatch.setattr(records, "DURATION", 1.0)
    snr = records.snr_db(Stub(0.1), [])
    assert snr["l0"] == pytest.approx(20.0, abs=0.01)
    assert snr["l1"] == pytest.approx(26.02, abs=0.01)
    assert snr["l2"] == pytest.approx(13.98, abs=0.01)


def test_snr_without_noise_fails(monkeypatch):
    monkeypatch.setattr(records, "DURATION", 1.0)
    with pytest.raises(ValueError, match="no noise"):
        records.snr_db(Stub(0.0), [])


def test_noise_of_known_white_density(monkeypatch):
    monkeypatch.setattr(records, "DURATION", 6.0)
    white = 1e-14
    expected = math.sqrt(white * (records.BAND[1] - records.BAND[0])) * 1e6
    assert records.noise_uvrms(Stub(0.0, white)) == pytest.approx(expected, rel=0.03)
    assert records.noise_uvrms(Stub(0.0, 4 * white)) == pytest.approx(2 * expected, rel=0.03)
