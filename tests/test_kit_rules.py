import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import kit_rules  # noqa: E402

ACTIV, PSD, NWELL, METAL1, METAL2, TOPMETAL2 = 1, 14, 31, 8, 10, 134


def write(tmp_path, shapes, name="top"):
    cell = gdstk.Cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return str(path)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def test_near_tie_passes(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (10, 0, 12, 2))])
    assert kit_rules.main([path]) == 0
    assert "LU.b" in capsys.readouterr().out


def test_far_n_plus_fails(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (30, 0, 32, 2))])
    assert kit_rules.main([path]) == 1
    out = capsys.readouterr().out
    assert "LU.b" in out and "FAIL" in out


def test_n_plus_in_well_is_not_counted(tmp_path):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (30, 0, 32, 2)), (NWELL, (28, -2, 34, 4))])
    assert kit_rules.main([path]) == 0


def test_no_tie_fails(tmp_path):
    path = write(tmp_path, [(ACTIV, (0, 0, 2, 2))])
    assert kit_rules.main([path]) == 1


def test_wide_metal1_too_close_fails(tmp_path, capsys):
    shapes = tie(0, 0) + [(METAL1, (0, 5, 5, 5.5)), (METAL1, (0, 5.7, 5, 5.9))]
    assert kit_rules.main([write(tmp_path, shapes)]) == 1
    assert "Metal1 wider than 0.3 um" in capsys.readouterr().out


def test_narrow_metal1_at_minimum_space_passes(tmp_path):
    shapes = tie(0, 0) + [(METAL1, (0, 5, 5, 5.16)), (METAL1, (0, 5.34, 5, 5.5))]
    assert kit_rules.main([write(tmp_path, shapes)]) == 0


def test_wide_metal2_short_run_passes(tmp_path):
    shapes = tie(0, 0) + [(METAL2, (0, 5, 5, 6)), (METAL2, (5.2, 5, 5.5, 5.2))]
    assert kit_rules.main([write(tmp_path, shapes)]) == 0


def test_very_wide_metal2_needs_06(tmp_path):
    shapes = tie(0, 0) + [(METAL2, (0, 0, 20, 20)), (METAL2, (0, 20.4, 20, 21))]
    assert kit_rules.main([write(tmp_path, shapes)]) == 1


def test_wide_topmetal2_needs_5um(tmp_path):
    shapes = tie(0, 0) + [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))]
    assert kit_rules.main([write(tmp_path, shapes)]) == 1


def test_missing_file_fails(tmp_path):
    assert kit_rules.main([str(tmp_path / "none.gds")]) == 1


def test_no_active_fails(tmp_path):
    path = write(tmp_path, [(METAL1, (0, 0, 1, 1))])
    assert kit_rules.main([path]) == 1


def test_unknown_layer_fails(tmp_path, monkeypatch):
    path = write(tmp_path, tie(0, 0))
    monkeypatch.setattr(kit_rules, "WIDE_RULES", [("Metal9", 0.3, 1.0, 0.22)])
    assert kit_rules.main([path]) == 1


def test_missing_layer_map_fails(tmp_path, monkeypatch):
    path = write(tmp_path, tie(0, 0))
    monkeypatch.setattr(kit_rules, "LYP", str(tmp_path / "nokit.lyp"))
    monkeypatch.setattr(kit_rules.layer_map, "__defaults__", (str(tmp_path / "nokit.lyp"),))
    assert kit_rules.main([path]) == 1
