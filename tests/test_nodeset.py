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
