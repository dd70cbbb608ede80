import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import kit_rules  # noqa: E402

ACTIV, CONT, METAL1, VIA1, METAL2, PSD, VIA2, METAL3, NWELL, VIA3, METAL4, TOPMETAL2 = (
    1, 6, 8, 19, 10, 14, 29, 30, 31, 49, 50, 134)
PIN = 2


def write(tmp_path, shapes, labels=(), name="top"):
    """A one-cell GDS of rectangles (layer, box) and labels (text, layer, datatype, point)."""
    cell = gdstk.Cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))
    for text, layer, datatype, point in labels:
        cell.add(gdstk.Label(text, point, layer=layer, texttype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return str(path)


def island(x, y):
    """1 x 1 um of p+ outside any well, with nothing on it."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def tie(x, y):
    """The island with a contact under a Metal1 pad."""
    return island(x, y) + [(CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)),
                           (METAL1, (x + 0.2, y + 0.2, x + 0.8, y + 0.8))]


def vss_label(x, y, layer=METAL1, datatype=PIN):
    return [("vss", layer, datatype, (x + 0.5, y + 0.5))]


def write_tie(tmp_path, shapes, x=0, y=0):
    return write(tmp_path, tie(x, y) + shapes, vss_label(x, y))


def test_near_tie_passes(tmp_path, capsys):
    path = write_tie(tmp_path, [(ACTIV, (10, 0, 12, 2))])
    assert kit_rules.main([path]) == 0
    assert "LU.b" in capsys.readouterr().out


def test_far_n_plus_fails(tmp_path, capsys):
    path = write_tie(tmp_path, [(ACTIV, (30, 0, 32, 2))])
    assert kit_rules.main([path]) == 1
    out = capsys.readouterr().out
    assert "LU.b" in out and "FAIL" in out


def test_n_plus_in_well_is_not_counted(tmp_path):
    path = write_tie(tmp_path, [(ACTIV, (30, 0, 32, 2)), (NWELL, (28, -2, 34, 4))])
    assert kit_rules.main([path]) == 0


def test_no_tie_fails(tmp_path):
    path = write(tmp_path, [(ACTIV, (0, 0, 2, 2))])
    assert kit_rules.main([path]) == 1


def test_wide_metal1_too_close_fails(tmp_path, capsys):
    shapes = [(METAL1, (0, 5, 5, 5.5)), (METAL1, (0, 5.7, 5, 5.9))]
    assert kit_rules.main([write_tie(tmp_path, shapes)]) == 1
    assert "Metal1 wider than 0.3 um" in capsys.readouterr().out


def test_narrow_metal1_at_minimum_space_passes(tmp_path):
    shapes = [(METAL1, (0, 5, 5, 5.16)), (METAL1, (0, 5.34, 5, 5.5))]
    assert kit_rules.main([write_tie(tmp_path, shapes)]) == 0


def test_wide_metal2_short_run_passes(tmp_path):
    shapes = [(METAL2, (0, 5, 5, 6)), (METAL2, (5.2, 5, 5.5, 5.2))]
    assert kit_rules.main([write_tie(tmp_path, shapes)]) == 0


def test_very_wide_metal2_needs_06(tmp_path):
    shapes = [(METAL2, (0, 0, 20, 20)), (METAL2, (0, 20.4, 20, 21))]
    assert kit_rules.main([write_tie(tmp_path, shapes)]) == 1


def test_wide_topmetal2_needs_5um(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))]
    assert kit_rules.main([write_tie(tmp_path, shapes)]) == 1


def test_missing_file_fails(tmp_path):
    assert kit_rules.main([str(tmp_path / "none.gds")]) == 1


def test_no_active_fails(tmp_path):
    path = write(tmp_path, [(METAL1, (0, 0, 1, 1))])
    assert kit_rules.main([path]) == 1


def test_unknown_layer_fails(tmp_path, monkeypatch):
    path = write_tie(tmp_path, [])
    monkeypatch.setattr(kit_rules, "WIDE_RULES", [("Metal9", 0.3, 1.0, 0.22)])
    assert kit_rules.main([path]) == 1


def test_missing_layer_map_fails(tmp_path, monkeypatch):
    path = write_tie(tmp_path, [])
    monkeypatch.setattr(kit_rules, "LYP", str(tmp_path / "nokit.lyp"))
    monkeypatch.setattr(kit_rules.layer_map, "__defaults__", (str(tmp_path / "nokit.lyp"),))
    assert kit_rules.main([path]) == 1


# a notch within one polygon

def u_shape(gap, layer=METAL2):
    """Two 1 um arms gap apart over a 5 um run, joined by a 1 um bar below them."""
    right = 1 + gap
    return [(layer, (0, 5, 1, 11)), (layer, (right, 5, right + 1, 11)), (layer, (0, 5, right + 1, 6))]


@pytest.mark.parametrize("gap", [0.2, 0.23])
def test_wide_metal2_notch_fails(tmp_path, capsys, gap):
    assert kit_rules.main([write_tie(tmp_path, u_shape(gap))]) == 1
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if line.startswith("Metal2 wider than 0.39 um"))
    assert "1 violations: FAIL" in line
    assert f"least space beside them within 1.24 um {gap:.3f} um" in line


def test_wide_metal2_notch_at_space_passes(tmp_path):
    assert kit_rules.main([write_tie(tmp_path, u_shape(0.24))]) == 0


def test_wide_metal1_notch_fails(tmp_path, capsys):
    assert kit_rules.main([write_tie(tmp_path, u_shape(0.2, METAL1))]) == 1
    assert "Metal1 wider than 0.3 um, run above 1 um, space 0.22 um" in capsys.readouterr().out


def test_narrow_metal2_notch_passes(tmp_path):
    shapes = [(METAL2, (0, 5, 0.3, 11)), (METAL2, (0.5, 5, 0.8, 11)), (METAL2, (0, 5, 0.8, 5.3))]
    assert kit_rules.main([write_tie(tmp_path, shapes)]) == 0


# what counts as a substrate tie

def test_floating_island_fails(tmp_path, capsys):
    shapes = island(0, 0) + [(ACTIV, (10, 0, 12, 2)), (METAL1, (20, 0, 21, 1))]
    assert kit_rules.main([write(tmp_path, shapes, vss_label(20, 0))]) == 1
    out = capsys.readouterr().out
    assert "0 contacted substrate ties on vss, 1 p+ pieces outside wells not joined to vss" in out
    assert "p+ not joined to vss at (0.50, 0.50)" in out


def test_contacted_island_on_vss_passes(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (10, 0, 12, 2))], vss_label(0, 0))
    assert kit_rules.main([path]) == 0
    out = capsys.readouterr().out
    assert "1 contacted substrate ties on vss, 0 p+ pieces" in out
    assert "farthest N+ point 11.05 um" in out  # corner (12, 2) from (1, 1)


def test_contacted_island_off_vss_fails(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, (10, 0, 12, 2)), (METAL1, (20, 0, 21, 1))]
    assert kit_rules.main([write(tmp_path, shapes, vss_label(20, 0))]) == 1


def test_island_under_vss_metal_without_contact_fails(tmp_path):
    shapes = island(0, 0) + [(METAL1, (0.2, 0.2, 0.8, 0.8)), (ACTIV, (10, 0, 12, 2))]
    assert kit_rules.main([write(tmp_path, shapes, vss_label(0, 0))]) == 1


def test_tie_joined_through_the_stack_passes(tmp_path):
    stack = [(VIA1, (0.4, 0.4, 0.59, 0.59)), (METAL2, (0.2, 0.2, 0.8, 0.8)),
             (VIA2, (0.4, 0.4, 0.59, 0.59)), (METAL3, (0.2, 0.2, 5, 0.8)),
             (VIA3, (4.4, 0.4, 4.59, 0.59)), (METAL4, (4.2, 0.2, 4.8, 5))]
    shapes = tie(0, 0) + stack + [(ACTIV, (10, 0, 12, 2))]
    assert kit_rules.main([write(tmp_path, shapes, vss_label(4, 4, METAL4))]) == 0


def test_tie_with_a_gap_in_the_stack_fails(tmp_path):
    stack = [(VIA1, (0.4, 0.4, 0.59, 0.59)), (METAL2, (0.2, 0.2, 0.8, 0.8)),
             (METAL3, (0.2, 0.2, 5, 0.8)),
             (VIA3, (4.4, 0.4, 4.59, 0.59)), (METAL4, (4.2, 0.2, 4.8, 5))]
    shapes = tie(0, 0) + stack + [(ACTIV, (10, 0, 12, 2))]
    assert kit_rules.main([write(tmp_path, shapes, vss_label(4, 4, METAL4))]) == 1


def test_no_vss_label_fails(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (10, 0, 12, 2))], [("vdd", METAL1, PIN, (0.5, 0.5))])
    assert kit_rules.main([path]) == 1
    assert "no net carries a vss label" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    assert kit_rules.main([str(path)]) == 1
