import os
import re
import shutil
import subprocess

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



def test_supply_sets_pick_the_nearest_supply(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / "sets.inc"
    nodeset.write_by_supply(str(path), {"mid": {2.5: 0.2, 3.0: 0.9, 3.6: 0.6}, "gone": {2.5: 1, 3.0: 2, 3.6: 3}},
                            "test sets")
    # Each set's nodeset becomes a resistor of its level in kOhm, so the level that the divider
    # reads tells which of the .if blocks ngspice kept.
    blocks = re.sub(r"\.nodeset v\(mid\)=(\S+)", r"rmid mid 0 {\1*1k}", path.read_text())
    blocks = re.sub(r"\.nodeset v\(gone\)=\S+\n", "", blocks)
    for vdd, level in ((2.5, 0.2), (2.7, 0.2), (3.0, 0.9), (3.2, 0.9), (3.6, 0.6)):
        deck = tmp_path / "pick.sp"
        deck.write_text(f"* nodeset sets\n.param vdd={vdd}\nv1 top 0 1\nr1 top mid 1k\n{blocks}"
                        ".control\nop\necho level $&v(mid)\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                                timeout=60)
        found = re.search(r"^level (\S+)", result.stdout, re.M)
        assert result.returncode == 0 and found, result.stdout + result.stderr
        assert float(found.group(1)) == pytest.approx(level / (1 + level), rel=1e-4), vdd


def test_supply_sets_need_every_supply(tmp_path):
    with pytest.raises(KeyError):
        nodeset.write_by_supply(str(tmp_path / "sets.inc"), {"mid": {2.5: 0.2, 3.0: 0.9}}, "test sets")
