import csv
import json
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from lagwell import datasheet, laguerre

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "datasheet")
BENCHES = {"pole": "pole", "pole_stretch": "pole", "core_pole": "pole", "noise": "noise", "power": "power",
           "multiplier_gain": "multiplier", "impulse_l0": "impulse", "impulse_l1": "impulse",
           "impulse_l2": "impulse"}
CODES = {"tt_27C_3v0": 15, "ss_0C_2v5": 6, "ff_70C_3v6": 26}
RESULTS_HEADER = "| row | limit | tt_27C_3v0 | ss_0C_2v5 | ff_70C_3v6 | worst | margin | status | source |"


def write_raw(path, names, columns):
    """A real ngspice raw file in ASCII form, the first name being the scale."""
    header = ["Title: test", "Date: test", "Plotname: test", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    body = []
    for point in range(len(columns[0])):
        body.append(f" {point}\t{float(columns[0][point])!r}")
        body += [f"\t{float(column[point])!r}" for column in columns[1:]]
    path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(body) + "\n")


def impulse_raw(path):
    p = 2 * math.pi * 100
    t = np.arange(0, 28e-3, 10e-6)
    u = laguerre.pulse(t, 3e-3, 100e-6, 0.05, 10e-6)
    outputs = [17.7 * laguerre.response(order, t, u, p) for order in range(3)]
    write_raw(path, ["time", "l0", "l1", "l2", "u"], [t] + outputs + [u])


def noise_raw(path, scale):
    frequency = np.logspace(0, 3, 61)
    spectrum = scale * (1.8e-5 / np.sqrt(frequency) + 6e-6 / (1 + (frequency / 150) ** 2))
    write_raw(path, ["frequency", "onoise_spectrum"], [frequency, spectrum])


def make_runs(signoff):
    """Run folders as signoff leaves them, for every value that the typed-in reports list."""
    for name in ("lagwell", "lagwell_core"):
        with open(signoff / name / "spec" / "values.csv", newline="") as handle:
            values = list(csv.DictReader(handle))
        for entry in values:
            bench = BENCHES[entry["row"]]
            folder = signoff / name / "spec" / bench / datasheet.folder_name(entry["where"])
            folder.mkdir(parents=True, exist_ok=True)
            if bench == "multiplier":
                cells = "* lagwell_bias\n"
            else:
                cells = "* lagwell_core, extracted by the project\n* lagwell_core\n"
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{cells}")
            corner = entry["where"].split()[0]
            if bench == "pole":
                (folder / "command.log").write_text(f"code = {CODES[corner]}\nl0_hz = {entry['value']}\n")
            elif bench == "multiplier":
                temp = float(entry["where"].split("temp=")[1].split()[0])
                gain = float(entry["value"]) * 300 / (temp + 273.15)
                (folder / "run.log").write_text(f"gain_vv = {gain}\ngain_t300 = {entry['value']}\n")
            elif bench == "power":
                (folder / "command.log").write_text("code = 14\ntotal_uw = 2.09\nvcm_v = 0.46587\nwcm_v = 1.0609\n")
            elif bench == "noise":
                noise_raw(folder / "noise.raw", float(entry["value"]) / 83)
            elif bench == "impulse" and corner == "tt_27C_3v0" and not (folder / "impulse.raw").exists():
                impulse_raw(folder / "impulse.raw")


@pytest.fixture
def tree(tmp_path):
    """A project root with typed-in reports and model files, their run folders, and one commit."""
    root = tmp_path / "root"
    shutil.copytree(os.path.join(CASE, "signoff"), root / "signoff")
    shutil.copytree(os.path.join(CASE, "cells"), root / "cells")
    shutil.copytree(os.path.join(CASE, "runs"), root / "build" / "signoff")
    shutil.copytree(os.path.join(CASE, "model"), root / "build" / "model")
    make_runs(root / "build" / "signoff")
    (root / "doc").mkdir()
    (root / "doc" / "core_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    git = ["git", "-c", "user.name=lagwell tests", "-c", "user.email=tests@localhost"]
    subprocess.run(git + ["init", "-q"], cwd=root, check=True)
    subprocess.run(git + ["add", "-A"], cwd=root, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "test tree"], cwd=root, check=True)
    return root


def results_rows(text):
    rows, inside = [], False
    for line in text.splitlines():
        if line == RESULTS_HEADER:
            inside = True
        elif inside and line.startswith("|---"):
            continue
        elif inside and line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip("|").split("|")])
        else:
            inside = False
    return rows


def test_builds_from_test_records(tree):
    path = datasheet.build(str(tree))
    text = open(path).read()
    first = text.splitlines()[0]
    assert "lagwell/datasheet.py" in first and "make datasheet" in first and "Do not edit" in first
    assert "typed-in test values" in text
    commit = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short=7", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    assert f"lagwell at {commit}" in text
    assert "the commit this datasheet was generated at" in text
    pictures = [name for name in os.listdir(tree / "doc") if name.startswith("datasheet_")]
    assert len(pictures) == 5
    for name in pictures:
        data = (tree / "doc" / name).read_bytes()
        assert data.startswith(b"\x89PNG\r\n\x1a\n")
        assert len(data) < 80_000
        assert f"]({name})" in text


def test_every_results_row_names_its_source(tree):
    text = open(datasheet.build(str(tree))).read()
    rows = results_rows(text)
    assert [row[0].split()[0] for row in rows] == ["pole", "pole_stretch", "impulse_l0", "impulse_l1",
                                                   "impulse_l2", "noise", "power", "model", "multiplier_gain",
                                                   "core_pole"]
    for row in rows:
        source = row[-1]
        assert source.startswith((datasheet.EXTRACTED_CORE, datasheet.SCHEMATIC, datasheet.MODEL)), row
        assert "(lagwell at " in source or "(lagwell_core at " in source, row
    labels = {row[0].split()[0]: row[-1] for row in rows}
    assert labels["multiplier_gain"].startswith("schematic (")
    assert labels["core_pole"].startswith(datasheet.EXTRACTED_CORE + " (lagwell_core at ")


def test_rows_give_figures_margins_and_status(tree):
    rows = {row[0].split()[0]: row for row in results_rows(open(datasheet.build(str(tree))).read())}
    # limit, three corners, worst, margin, status
    assert rows["impulse_l2"][1:8] == ["at most 5 %", "1.9 to 4.9", "2 to 5.2", "1.9 to 3.9", "5.2 %", "-0.2 %",
                                       "unmet, pending"]
    assert rows["pole"][1:8] == ["90 to 110 Hz", "97.3 to 102.3", "96.1 to 101", "96.2 to 101.3", "96.1 Hz",
                                 "6.1 Hz", "met"]
    assert rows["pole_stretch"][7] == "met (stretch)"
    assert rows["power"][2:5] == ["2.09", "-", "-"]
    assert rows["model"][5:8] == ["none", "-", "unmet, pending"]


def test_commit_recorded_in_the_report_is_used(tree):
    path = tree / "build" / "signoff" / "lagwell" / "report.json"
    report = json.loads(path.read_text())
    report["commit"] = "0123456789abcdef0123456789abcdef01234567"
    path.write_text(json.dumps(report))
    text = open(datasheet.build(str(tree))).read()
    assert "lagwell at 0123456 " in text and "the commit it was run at" in text


def test_missing_report_fails(tree, capsys):
    os.remove(tree / "build" / "signoff" / "lagwell" / "report.json")
    assert datasheet.main(["--root", str(tree)]) == 1
    assert "report.json is missing" in capsys.readouterr().err
    assert not (tree / "doc" / "datasheet.md").exists()


def test_missing_core_report_fails(tree):
    os.remove(tree / "build" / "signoff" / "lagwell_core" / "report.json")
    with pytest.raises(datasheet.DatasheetError, match="lagwell_core/report.json is missing"):
        datasheet.build(str(tree))


def test_missing_records_fail(tree, capsys):
    os.remove(tree / "build" / "model" / "records.json")
    assert datasheet.main(["--root", str(tree)]) == 1
    assert "model records" in capsys.readouterr().err
    assert not (tree / "doc" / "datasheet.md").exists()


def test_missing_parameter_file_fails(tree):
    os.remove(tree / "build" / "model" / "ss_0C_2v5.json")
    with pytest.raises(datasheet.DatasheetError, match="ss_0C_2v5.json is missing"):
        datasheet.build(str(tree))


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[: len(text) // 2], "cannot be read"),
    (lambda text: json.dumps({k: v for k, v in json.loads(text).items() if k != "checks"}), "no 'checks'"),
    (lambda text: json.dumps(json.loads(text) | {"checks": {"logic": {}}}), "no 'spec'"),
    (lambda text: json.dumps({k: v for k, v in json.loads(text).items() if k != "inputs"}), "no 'inputs'"),
])
def test_garbled_report_fails(tree, garble, message):
    path = tree / "build" / "signoff" / "lagwell" / "report.json"
    path.write_text(garble(path.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.build(str(tree))


def test_report_without_an_item_for_a_row_fails(tree):
    path = tree / "build" / "signoff" / "lagwell" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [i for i in report["checks"]["spec"]["items"] if i["name"] != "noise"]
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no item for the row noise"):
        datasheet.build(str(tree))


def test_changed_input_fails(tree):
    with open(tree / "cells" / "test_cell.sp", "a") as handle:
        handle.write("* edited after the run\n")
    with pytest.raises(datasheet.DatasheetError, match="cells/test_cell.sp changed"):
        datasheet.build(str(tree))


def test_missing_noise_spectrum_fails(tree):
    os.remove(tree / "build" / "signoff" / "lagwell" / "spec" / "noise" / "ff_70C_3v6" / "noise.raw")
    with pytest.raises(datasheet.DatasheetError, match="noise.raw is missing"):
        datasheet.build(str(tree))


def test_garbled_impulse_raw_fails(tree):
    folder = tree / "build" / "signoff" / "lagwell" / "spec" / "impulse"
    for path in folder.glob("tt_27C_3v0_sample_*/impulse.raw"):
        path.write_text(path.read_text().replace("No. Points", "No. Pints"))
    with pytest.raises(datasheet.DatasheetError, match="impulse.raw"):
        datasheet.build(str(tree))



def edit(path, change):
    """Rewrite a JSON record after CHANGE(data)."""
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))

@pytest.mark.parametrize("key, value, message", [
    ("g", 0.0, "must be positive"),
    ("g", -7.5e-9, "must be positive"),
    ("limit", "wide", "not a number"),
])
def test_garbled_parameters_fail(tree, key, value, message):
    edit(tree / "build" / "model" / "ff_70C_3v6.json",
         lambda data: data["lowpass"]["stages"]["gm2"].update({key: value}))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.build(str(tree))


def test_parameters_of_another_point_fail(tree):
    edit(tree / "build" / "model" / "tt_27C_3v0.json", lambda data: data.update(vdd=3.6))
    with pytest.raises(datasheet.DatasheetError, match="not the point tt_27C_3v0"):
        datasheet.build(str(tree))


def test_records_without_a_corner_fail(tree):
    edit(tree / "build" / "model" / "records.json", lambda data: data["corners"].pop("ss_0C_2v5"))
    with pytest.raises(datasheet.DatasheetError, match="no 'ss_0C_2v5'"):
        datasheet.build(str(tree))


def test_model_files_from_another_generator_fail(tree):
    edit(tree / "build" / "model" / "records.json", lambda data: data.pop("typed_in"))
    with pytest.raises(datasheet.DatasheetError, match="not written by lagwell.records"):
        datasheet.build(str(tree))
