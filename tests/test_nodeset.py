import os

import pytest

from lagwell import nodeset


def test_reader_keeps_channel_nets_and_ports(ngspice_case):
    folder = ngspice_case("nodeset_op.sp")
    os.rename(folder / "nodeset_op.raw", folder / "op.raw")
    nets = nodeset.levels(folder)
    assert set(nets) == {"xdut.mid", "inp"}
    assert nets["xdut.mid"] == pytest.approx(0.5)


def test_own_deck_leaves_out_the_nodeset_file():
    sources = nodeset.bench_sources()
    assert "xdut" in sources
    assert "build/nodeset" not in sources
    assert "build/nodeset" not in nodeset.deck(nodeset.EXTRACTED)


def test_missing_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(nodeset, "EXTRACTED", str(tmp_path / "none.spice"))
    with pytest.raises(SystemExit, match="make core-extracted"):
        nodeset.main(str(tmp_path / "out"))


def test_supply_fit_passes_through_each_level():
    a, b, c = nodeset.supply_fit({2.5: 1.0, 3.0: 2.0, 3.6: 5.0})
    for vdd, level in ((2.5, 1.0), (3.0, 2.0), (3.6, 5.0)):
        assert a + b * (vdd - 3) + c * (vdd - 3) ** 2 == pytest.approx(level)


def test_supply_fit_of_a_rail_follower_is_the_supply():
    assert nodeset.supply_fit({2.5: 2.2, 3.0: 2.7, 3.6: 3.3}) == pytest.approx((2.7, 1.0, 0.0), abs=1e-12)


def test_supply_fit_needs_every_supply():
    with pytest.raises(KeyError):
        nodeset.supply_fit({2.5: 1.0, 3.0: 2.0})
