import csv
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

CELLS = ("lagwell_bias", "lagwell_gilbert", "lagwell_sum")
FAULTS = os.path.join(ROOT, "tests", "faults")


def table_rows():
    rows = set()
    for name in ("gmid_hv_nmos.csv", "gmid_hv_pmos.csv"):
        with open(os.path.join(ROOT, "tables", name)) as table:
            lines = [line for line in table if not line.startswith("#")]
        rows.update(row["id"] for row in csv.DictReader(lines))
    return rows


def mos_lines(cell):
    with open(os.path.join(ROOT, "cells", f"{cell}.sp")) as netlist:
        return [line.rstrip("\n") for line in netlist if re.match(r"XM\S+ .* sg13_hv_[np]mos ", line)]


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_cites_a_table_row(cell):
    rows = table_rows()
    for line in mos_lines(cell):
        cited = re.findall(r"\b([np]L\d+(?:p\d+)?(?:_W1)?_J\d+[pnu])\b", line.split("$", 1)[-1])
        assert cited, f"no table row cited: {line}"
        assert all(row in rows for row in cited), f"cited row not in tables: {line}"


@pytest.mark.parametrize("cell", CELLS)
def test_unit_finger_devices_cite_unit_finger_rows(cell):
    for line in mos_lines(cell):
        width = re.search(r" w=([\d.]+)u", line)
        fingers = re.search(r" ng=(\d+)", line)
        if width and fingers and float(width.group(1)) / int(fingers.group(1)) == 1.0:
            assert "_W1_" in line.split("$", 1)[-1], f"1 um fingers without a unit-finger row: {line}"


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_has_junctions(cell):
    for line in mos_lines(cell):
        for key in ("ad", "as", "pd", "ps"):
            assert re.search(rf" {key}=[\d.]+[pu]\b", line), f"{key} missing: {line}"


@pytest.mark.parametrize("patch", sorted(name for name in os.listdir(FAULTS) if name.endswith(".patch")))
def test_fault_patch_applies(patch, tmp_path):
    path = os.path.join(FAULTS, patch)
    with open(path) as text:
        assert "deliberate test bug" in text.readline().lower()
    for folder in ("cells", "layout"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", path], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
