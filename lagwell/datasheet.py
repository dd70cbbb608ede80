"""Datasheet of the Lagwell channel (make datasheet), from the recorded sign-off runs and the model."""

import argparse
import csv
import hashlib
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

from . import measure, plots, raw
from .model import Channel

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt_27C_3v0", "ss_0C_2v5", "ff_70C_3v6")

EXTRACTED_CORE = "extracted core in the schematic channel"
SCHEMATIC = "schematic"
MODEL = "model"
TYPED_IN = "typed-in test values, not the model"


class DatasheetError(RuntimeError):
    pass


# Reading the records

def read_json(path, what):
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{what} {path} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{what} {path} cannot be read: {error}") from None


def require(mapping, key, path, kind=None):
    if not isinstance(mapping, dict) or key not in mapping:
        raise DatasheetError(f"{path} is garbled: no '{key}'")
    value = mapping[key]
    if kind is not None and not isinstance(value, kind):
        raise DatasheetError(f"{path} is garbled: '{key}' is not a {kind.__name__}")
    return value


def read_report(path):
    report = read_json(path, "sign-off report")
    for key, kind in (("name", str), ("version", str), ("verdict", str), ("figures", dict),
                      ("checks", dict), ("inputs", dict)):
        require(report, key, path, kind)
    spec = require(report["checks"], "spec", path, dict)
    for item in require(spec, "items", path, list):
        require(item, "name", path, str)
        require(item, "status", path, str)
        require(item, "text", path, str)
    require(spec, "notes", path, list)
    return report


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"sign-off values {path} are missing") from None
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} is garbled: unexpected header {rows[:1]}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 5:
            raise DatasheetError(f"{path} line {number} is garbled: {row}")
        name, where, text, unit, netlist = row
        try:
            value = float(text) if text else None
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {text!r} is not a number") from None
        values.append({"row": name, "where": where, "corner": where.split()[0].rstrip(","),
                       "value": value, "unit": unit, "netlist": netlist})
    return values


def read_configuration(path, root):
    """Rows, benches and corners of a sign-off configuration, its included files first. Rows of an
    included limits file are the specification's, the others the project's own."""
    try:
        with open(path, "rb") as handle:
            configuration = tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"configuration {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"configuration {path} cannot be read: {error}") from None
    included = configuration.get("include", [])
    if isinstance(included, str):
        included = [included]
    rows, corners = [], []
    for name in included:
        inner = read_configuration(os.path.join(root, name), root)
        rows += [row | {"locked": True} for row in inner["rows"]]
        corners += inner["corners"]
    rows += [row | {"locked": False} for row in configuration.get("spec", [])]
    corners += configuration.get("corner", [])
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise DatasheetError(f"{path}: a [[spec]] row has no {key}")
    return {"rows": rows, "corners": corners}


def check_inputs(report, report_path, root):
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        path = os.path.join(root, name)
        try:
            with open(path, "rb") as handle:
                actual = hashlib.sha256(handle.read()).hexdigest()
        except FileNotFoundError:
            changed.append(f"{name} is missing")
            continue
        if actual != digest:
            changed.append(f"{name} changed")
    if changed:
        raise DatasheetError(f"{report_path} was run on other inputs than this working tree "
                             f"({'; '.join(changed)}); run make signoff again first")


def commit_of(report, root):
    """(commit, phrase) for the run: the report's own, or the working tree's, whose input hashes matched."""
    if isinstance(report.get("commit"), str):
        return report["commit"][:7], "the commit it was run at"
    result = subprocess.run(["git", "-C", root, "rev-parse", "--short=7", "HEAD"], capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise DatasheetError(f"cannot read the commit of {root}: {result.stderr.strip()}")
    return result.stdout.strip(), ("the commit this datasheet was generated at; the report records no "
                                   "commit, and its input hashes match this working tree")


def printed(path, name):
    """The last value that a bench printed as 'name = number' in a log."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise DatasheetError(f"run log {path} is missing") from None
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise DatasheetError(f"{path} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise DatasheetError(f"{path}: {name} = {found[-1]} is not a number") from None


def folder_name(where):
    return re.sub(r"[ =]", "_", where)


def read_raw(path):
    try:
        return raw.read_raw(path)
    except FileNotFoundError:
        raise DatasheetError(f"raw file {path} is missing") from None
    except raw.RawFileError as error:
        raise DatasheetError(str(error)) from None


def raw_vector(vectors, name, path):
    try:
        return np.real(raw.vector(vectors, name))
    except raw.RawFileError as error:
        raise DatasheetError(f"{path}: {error}") from None


# Model parameters and records

def _number(value, where, positive=False, non_negative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is not a finite number")
    if positive and value <= 0:
        raise DatasheetError(f"{where} is not positive")
    if non_negative and value < 0:
        raise DatasheetError(f"{where} is negative")
    return float(value)


def _origin(data, path, generator):
    if isinstance(data, dict) and "typed_in" in data:
        return True
    if not isinstance(data, dict) or data.get("generator") != generator:
        raise DatasheetError(f"{path} is garbled: it is not written by {generator}")
    return False


def read_parameters(directory):
    """The model's parameter files at the three corners, checked by the model's own reader."""
    parameters = {}
    for corner in CORNERS:
        path = os.path.join(directory, f"{corner}.json")
        data = read_json(path, "model parameters")
        typed = _origin(data, path, "lagwell.characterise")
        try:
            channel = Channel.from_parameters(path)
        except ValueError as error:
            raise DatasheetError(f"{path} is garbled: {error}") from None
        if channel.name != corner:
            raise DatasheetError(f"{path} is not the point {corner}")
        require(data, "code", path, int)
        require(data, "netlist", path, str)
        parameters[corner] = dict(data, typed_in=typed)
    return parameters


def read_records(path):
    data = read_json(path, "model records")
    typed = _origin(data, path, "lagwell.records")
    corners = require(data, "corners", path, dict)
    records = {"typed_in": typed, "netlist": require(data, "netlist", path, str),
               "spike_rate_hz": _number(require(data, "spike_rate_hz", path), f"{path} spike_rate_hz"),
               "duration_s": _number(require(data, "duration_s", path), f"{path} duration_s"),
               "seed": require(data, "seed", path, int), "corners": {},
               "commit": data.get("commit") if typed else require(data, "commit", path, str)}
    for corner in CORNERS:
        entry = require(corners, corner, path, dict)
        where = f"{path} {corner}"
        snr = require(entry, "snr_db", where, dict)
        thd = require(entry, "thd_l2", where, list)
        if not thd:
            raise DatasheetError(f"{where}: thd_l2 is empty")
        records["corners"][corner] = {
            "code": require(entry, "code", where, int),
            "snr_db": {key: _number(require(snr, key, where), f"{where} snr_db {key}")
                       for key in ("l0", "l1", "l2", "out")},
            "thd_l2": [(_number(require(point, "peak_mv", where), f"{where} peak_mv", positive=True),
                        _number(require(point, "thd_dbc", where), f"{where} thd_dbc")) for point in thd],
            "noise_l2_uvrms": _number(require(entry, "noise_l2_uvrms", where), f"{where} noise_l2_uvrms",
                                      positive=True)}
    return records


def corner_point(corner):
    match = re.fullmatch(r"(tt|ss|ff)_(\d+)C_(\d)v(\d)", corner)
    return match.group(1), float(match.group(2)), float(f"{match.group(3)}.{match.group(4)}")


# Sign-off runs

class Run:
    """One configuration's report, values and run folders."""

    def __init__(self, name, signoff_dir, root):
        self.name = name
        self.folder = os.path.join(signoff_dir, name)
        self.report_path = os.path.join(self.folder, "report.json")
        self.report = read_report(self.report_path)
        self.values = read_values(os.path.join(self.folder, "spec", "values.csv"))
        self.configuration = read_configuration(os.path.join(root, "signoff", f"{name}.toml"), root)
        check_inputs(self.report, self.report_path, root)
        self.commit, self.commit_phrase = commit_of(self.report, root)
        self.items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}
        self._labels = {}

    @property
    def tag(self):
        return f"{self.name} at {self.commit}"

    def row_values(self, row):
        return [entry for entry in self.values if entry["row"] == row]

    def run_folder(self, bench, where):
        path = os.path.join(self.folder, "spec", bench, folder_name(where))
        if not os.path.isdir(path):
            raise DatasheetError(f"run folder {path} is missing")
        return path

    def bench_folders(self, bench):
        path = os.path.join(self.folder, "spec", bench)
        if not os.path.isdir(path):
            return []
        return [os.path.join(path, name) for name in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, name))]

    def netlist_label(self, bench):
        """What a bench simulated, from the cell list that signoff wrote into each of its runs."""
        if bench in self._labels:
            return self._labels[bench]
        folders = self.bench_folders(bench)
        if not folders:
            raise DatasheetError(f"{self.folder}/spec/{bench} holds no run folder")
        extracted = False
        for folder in folders:
            path = os.path.join(folder, "cells.spice")
            try:
                with open(path) as handle:
                    head = [handle.readline() for _ in range(4)]
            except FileNotFoundError:
                raise DatasheetError(f"{path} is missing, so the netlist of bench {bench} is unknown") from None
            if not head[0].startswith("* The cells of bench"):
                raise DatasheetError(f"{path} is garbled: no cell list at its head")
            extracted |= any(re.match(r"\* \S+, extracted\b", line) for line in head)
        self._labels[bench] = EXTRACTED_CORE if extracted else SCHEMATIC
        return self._labels[bench]


def fmt(value, digits=4):
    if value is None:
        return "-"
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{fmt(low)} to {fmt(high)}{unit}"
    if high is not None:
        return f"at most {fmt(high)}{unit}"
    return f"at least {fmt(low)}{unit}"


def margin(value, row):
    distances = []
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    if row.get("min") is not None:
        distances.append(value - row["min"])
    return min(distances)


def stretch_status(run, name):
    for note in run.report["checks"]["spec"]["notes"]:
        match = re.match(rf"stretch row {re.escape(name)}, (\w+)", note)
        if match:
            return "met (stretch)" if match.group(1) == "met" else "unmet (stretch)"
    raise DatasheetError(f"{run.report_path} has no note for the stretch row {name}")


def result_rows(run):
    rows = []
    for row in run.configuration["rows"]:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        item = run.items.get(name)
        if row.get("stretch"):
            status = stretch_status(run, name)
        elif item is None:
            raise DatasheetError(f"{run.report_path} has no item for the row {name}")
        elif item["status"] == "pass":
            status = "met"
        elif item["status"] == "fail":
            status = "unmet, pending" if item.get("pending") else "unmet"
        else:
            status = item["status"]
        figure = run.report["figures"].get(f"spec.{name}")
        if figure is not None and not isinstance(figure, (int, float)):
            raise DatasheetError(f"{run.report_path} is garbled: figure spec.{name} is not a number")
        values = run.row_values(name)
        if values:
            source = run.netlist_label(bench)
        elif figure is None and item is not None and item["status"] == "fail":
            source = "model, not run" if bench == "model" else "not run"
        else:
            raise DatasheetError(f"{run.folder}/spec/values.csv has no values for the row {name}")
        rows.append({
            "name": name, "row": row, "locked": row["locked"],
            "status": status, "figure": figure, "item": item, "source": f"{source} ({run.tag})",
            "corners": {corner: [v["value"] for v in values if v["corner"] == corner and v["value"] is not None]
                        for corner in CORNERS},
            "margin": None if figure is None else margin(figure, row)})
    return rows


def corner_cell(values):
    if not values:
        return "-"
    if len(values) == 1:
        return fmt(values[0])
    return f"{fmt(min(values))} to {fmt(max(values))}"


def results_table(rows):
    lines = ["| row | limit | tt_27C_3v0 | ss_0C_2v5 | ff_70C_3v6 | worst | margin | status | source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in rows:
        row = entry["row"]
        unit = f" {row['unit']}" if row.get("unit") else ""
        label = entry["name"]
        if row.get("statistic"):
            label += f" ({row['statistic']} of {row.get('samples')} samples)"
        elif row.get("samples"):
            label += f" (worst of {row.get('samples')} samples)"
        worst = fmt(entry["figure"]) + unit if entry["figure"] is not None else "none"
        spare = fmt(entry["margin"], 3) + unit if entry["margin"] is not None else "-"
        cells = [corner_cell(entry["corners"][corner]) for corner in CORNERS]
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {worst} | {spare} | {entry['status']} | {entry['source']} |")
    return "\n".join(lines)


# Plots

def impulse_post():
    """The impulse bench's own post-processing script, for its step and spike time."""
    path = os.path.join(ROOT, "benches", "impulse_post.py")
    spec = importlib.util.spec_from_file_location("impulse_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def plot_impulse(run, out_dir):
    samples = [v for v in run.row_values("impulse_l2") if v["corner"] == "tt_27C_3v0" and v["value"] is not None]
    if not samples:
        raise DatasheetError(f"{run.folder}/spec/values.csv has no impulse_l2 sample at tt_27C_3v0")
    middle = sorted(samples, key=lambda v: (v["value"], v["where"]))[len(samples) // 2]
    folder = run.run_folder("impulse", middle["where"])
    path = os.path.join(folder, "impulse.raw")
    vectors = read_raw(path)
    post = impulse_post()
    time = raw_vector(vectors, "time", path)
    try:
        t, u = measure.uniform(time, raw_vector(vectors, "u", path), post.STEP)
        outputs = []
        for name in ("l0", "l1", "l2"):
            _, y = measure.uniform(time, raw_vector(vectors, name, path), post.STEP)
            outputs.append(y - measure.baseline(t, y, post.SPIKE))
        fit = measure.LaguerreFit(t, u, post.SPIKE, post.SPIKE)
        results = fit.fit_all(outputs)
    except measure.MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None

    canvas = plots.Canvas(720, 450)
    show = (t >= post.SPIKE - 1e-3) & (t <= post.SPIKE + 22e-3)
    step = max(1, int(show.sum() // 900))
    x = (t[show][::step] - post.SPIKE) * 1e3
    curves = [(1e3 * y[show][::step], 1e3 * gain * fit.ideal(order, 2 * math.pi * pole)[show][::step])
              for order, (y, (pole, gain, _)) in enumerate(zip(outputs, results))]
    top = max(float(np.max(np.abs(c))) for pair in curves for c in pair) * 1.1
    axes = plots.Axes(canvas, (90, 70, 700, 380), (-1, 22), (-top, top))
    where = middle["where"]
    axes.frame("time after the spike (ms)", "differential output (mV)", title=f"Impulse response, {where}",
               source=f"{EXTRACTED_CORE}, {run.tag}")
    legend = []
    for order, (measured, ideal) in enumerate(curves):
        color = plots.SERIES_COLORS[order]
        axes.line(x, measured, color, 1.8)
        axes.line(x, ideal, plots.BLACK, 1.0, dash=(5, 4))
        error = [v["value"] for v in run.row_values(f"impulse_l{order}") if v["where"] == where]
        if not error:
            raise DatasheetError(f"{run.folder}/spec/values.csv has no impulse_l{order} value at {where}")
        legend.append((f"L{order}, NRMSE {fmt(error[0], 3)} %", color, "line"))
    legend.append(("ideal at the fitted pole", plots.BLACK, "dash"))
    axes.legend(legend)
    name = "datasheet_impulse.png"
    canvas.save(os.path.join(out_dir, name))
    return name, where


def plot_pole(run, out_dir):
    points = run.row_values("pole")
    canvas = plots.Canvas(760, 450)
    axes = plots.Axes(canvas, (80, 70, 580, 380), (-5, 75), (88, 112))
    axes.frame("temperature (C)", "L0 pole (Hz)", title="L0 pole, trimmed at 27 C and 3.0 V",
               source=f"{EXTRACTED_CORE}, {run.tag}", x_ticks=[0, 27, 70])
    for level in (90, 110):
        axes.level(level)
    for level in (95, 105):
        axes.level(level, plots.GREY)
    shapes = {2.5: "triangle", 3.0: "circle", 3.6: "square"}
    for corner in CORNERS:
        color = plots.CORNER_COLORS[corner]
        for vdd, shape in shapes.items():
            series = sorted((_at(v["where"], "temp")["temp"], v["value"]) for v in points
                            if v["corner"] == corner and _at(v["where"]).get("vdd") == vdd)
            if series:
                axes.line([s[0] for s in series], [s[1] for s in series], color, 1.2)
                axes.points([s[0] for s in series], [s[1] for s in series], color, shape)
    legend = [(corner, plots.CORNER_COLORS[corner], "line") for corner in CORNERS]
    legend += [(f"{vdd} V", plots.GREY, shape) for vdd, shape in shapes.items()]
    legend += [("limit", plots.RED, "dash"), ("stretch", plots.GREY, "dash")]
    axes.legend(legend, corner="outside")
    name = "datasheet_pole.png"
    canvas.save(os.path.join(out_dir, name))
    return name


def plot_noise(run, out_dir):
    canvas = plots.Canvas(720, 450)
    spectra = []
    for corner in CORNERS:
        path = os.path.join(run.run_folder("noise", corner), "noise.raw")
        vectors = read_raw(path)
        spectra.append((corner, raw_vector(vectors, "frequency", path), raw_vector(vectors, "onoise_spectrum", path)))
    low = min(float(np.min(s)) for _, _, s in spectra) * 1e6
    high = max(float(np.max(s)) for _, _, s in spectra) * 1e6
    axes = plots.Axes(canvas, (90, 70, 700, 380), (1, 1000), (10 ** math.floor(math.log10(low)),
                      10 ** math.ceil(math.log10(high))), x_log=True, y_log=True)
    axes.frame("frequency (Hz)", "L2 noise (uV/rtHz)", title="L2 differential output noise",
               source=f"{EXTRACTED_CORE}, {run.tag}")
    totals = {v["corner"]: v["value"] for v in run.row_values("noise")}
    legend = []
    for corner, frequency, spectrum in spectra:
        color = plots.CORNER_COLORS[corner]
        axes.line(frequency, spectrum * 1e6, color, 1.8)
        legend.append((f"{corner}, {fmt(totals.get(corner), 3)} uVrms", color, "line"))
    axes.legend(legend)
    name = "datasheet_noise.png"
    canvas.save(os.path.join(out_dir, name))
    return name


def plot_mismatch(run, out_dir, limit):
    canvas = plots.Canvas(720, 450)
    values = {order: run.row_values(f"impulse_l{order}") for order in range(3)}
    top = max([limit] + [v["value"] for entries in values.values() for v in entries if v["value"] is not None])
    axes = plots.Axes(canvas, (90, 70, 700, 380), (-0.6, 2.6), (0, math.ceil(top * 1.15)))
    axes.frame("", "impulse NRMSE (%)", title="Impulse error of every mismatch sample",
               source=f"{EXTRACTED_CORE}, {run.tag}", x_ticks=[])
    for order in range(3):
        x = float(axes.x_pixel(order))
        canvas.text(f"L{order}", x, 396, align="center")
        for index, corner in enumerate(CORNERS):
            samples = [v["value"] for v in values[order] if v["corner"] == corner and v["value"] is not None]
            offset = (index - 1) * 0.22
            spread = np.linspace(-0.06, 0.06, len(samples)) if len(samples) > 1 else [0.0]
            axes.points(np.array(spread) + order + offset, samples, plots.CORNER_COLORS[corner], "circle", 6.0)
    axes.level(limit)
    legend = [(corner, plots.CORNER_COLORS[corner], "circle") for corner in CORNERS] + [("limit", plots.RED, "dash")]
    axes.legend(legend, corner="upper left")
    name = "datasheet_mismatch.png"
    canvas.save(os.path.join(out_dir, name))
    return name


def multiplier_points(run):
    points = []
    for entry in run.row_values("multiplier_gain"):
        at = _at(entry["where"], "temp", "vdd")
        folder = run.run_folder("multiplier", entry["where"])
        gain = printed(os.path.join(folder, "run.log"), "gain_vv")
        points.append({"corner": entry["corner"], "temp": at["temp"], "vdd": at["vdd"],
                       "wshift": at.get("wshift", 0.0), "gain": gain, "gain_t300": entry["value"]})
    if not points:
        raise DatasheetError(f"{run.folder}/spec/values.csv has no multiplier_gain values")
    return points


def plot_multiplier(run, points, out_dir):
    typical = [p["gain"] for p in points if p["corner"] == "tt_27C_3v0" and p["temp"] == 27 and p["vdd"] == 3.0
               and p["wshift"] == 0]
    if not typical:
        raise DatasheetError("the multiplier_gain row has no point at tt_27C_3v0, 27 C, 3.0 V, wshift 0")
    gains = [p["gain"] for p in points]
    canvas = plots.Canvas(720, 450)
    axes = plots.Axes(canvas, (90, 70, 700, 380), (-5, 75), (min(gains) * 0.95, max(gains) * 1.05))
    axes.frame("temperature (C)", "gain (V/V)", title="Multiplier gain, every weight at +50 mV",
               source=f"{SCHEMATIC}, {run.tag}", x_ticks=[0, 27, 70])
    temps = np.linspace(-5, 75, 60)
    axes.line(temps, typical[0] * (27 + 273.15) / (temps + 273.15), plots.BLACK, 1.2, dash=(6, 4))
    for index, corner in enumerate(CORNERS):
        chosen = [p for p in points if p["corner"] == corner]
        axes.points([p["temp"] + (index - 1) * 1.5 for p in chosen], [p["gain"] for p in chosen],
                    plots.CORNER_COLORS[corner], "circle", 5.0)
    legend = [(corner, plots.CORNER_COLORS[corner], "circle") for corner in CORNERS]
    legend.append(("1/T through typical", plots.BLACK, "dash"))
    axes.legend(legend)
    name = "datasheet_multiplier.png"
    canvas.save(os.path.join(out_dir, name))
    return name


def _at(where, *required):
    point = {key: float(value) for key, value in re.findall(r"(\w+)=(-?[\d.]+)", where)}
    for key in required:
        if key not in point:
            raise DatasheetError(f"the point '{where}' gives no {key}")
    return point


# The document

PORTS = [
    ("vdd, vss", "supply", "2.5 to 3.6 V", "the implant's rectified rail"),
    ("trim4 to trim0", "input", "static, at vss or vdd", "pole trim code. A higher code selects a lower pole, "
     "and code 16 is the untrimmed middle"),
    ("inp, inn", "input", "common mode at vcm, through the 10 kOhm source", "differential spike train, "
     "spikes of 50 mV and 100 us"),
    ("w0p/w0n, w1p/w1n, w2p/w2n", "input", "common mode at wcm, within 100 mV",
     "weights of L0, L1 and L2, full scale +-50 mV differential"),
    ("outp, outn", "output", "about one diode voltage above vss", "post-synaptic estimate, for a comparator "
     "input of 0.5 pF a side"),
]

DIAGRAM = """```
            trim[4:0]
               |
          +----------+  pbias, nbias, vcm, wcm
          |   bias   |-----------------------------------------------+
          +----------+                                               |
 inp/inn +----+ L0  +------+ L1  +------+ L2                         |
 ------->| LP |--+->| AP1  |--+->| AP2  |--+                         |
         +----+  |  +------+  |  +------+  |                         |
                 v            v            v                         |
             +-------+    +-------+    +-------+  w0, w1, w2         |
             | gil 0 |    | gil 1 |    | gil 2 |<--------------------+
             +-------+    +-------+    +-------+
                 \\  current  |   current  /
                  +--------> sum <-------+---> outp/outn
```"""

REFERENCE = ('Ghaderi, "A Biomimetic Approach to Non-Linear Signal Processing in Ultra Low Power '
             'Analog Circuits"')

CHANGES = [
    ("process and devices", "0.13 um CMOS, mostly pMOS in weak inversion (section 5.5)",
     "IHP SG13G2, every device a thick-oxide sg13_hv transistor in weak inversion",
     "the implant's rectified rail runs from 2.5 to 3.6 V, beyond what the thin-oxide devices take"),
    ("pole p", "50 per second, 250 pS cells into 5 pF (section 5.5.1)",
     "628 per second (100 Hz), gm2 of about 15 nS a side into Cd = 12 pF",
     "the specification sets the pole at 100 Hz, and Cd is sized for kT/C noise at the fast corner"),
    ("bias and calibration", "every gate voltage picked from one of three 127-resistor ladders by its own "
     "tree mux and register, and calibrated by hand (section 5.6)",
     "a weak-inversion beta multiplier (K = 8) sets every current to UT ln K / R, and one 5-bit code per "
     "process corner picks one of 32 rppd taps",
     "a gate voltage gives a current that moves exponentially with temperature. A PTAT current cancels UT "
     "in gm = I/(n UT), so gm/C = ln K/(n R Cd (1 + m)) holds from 0 to 70 C with one trim"),
    ("Laguerre functions", "four (L0 to L3) and their second-order products (section 5.1)",
     "three (L0 to L2), first order", "the specification asks for three. The second-order kernel is later work"),
    ("all-pass output", "lowpass core with gm1 = gm2, output gm3 = 2 gm5 with gm4 setting the gain "
     "(section 5.2, figure 5.3, and section 5.5, figure 5.7)",
     "the factor of 2 moved into the core (gm1 = 2 gm2), and an output of three identical degenerated stages "
     "gm3 = gm5 = gm4, gm4 self-connected as the load, on nMOS sinks under an output CMFB loop",
     "the section gain is then a ratio of like stages. With the diode load of a first cut it followed the "
     "bias currents' ratio and the output offset, and L2 read 33 % in the worst mismatch sample"),
    ("Gilbert weights", "an undegenerated multiplier core, linear only well inside n UT (section 5.5.2)",
     "the weight pair degenerated by weak-inversion triode halves gated from wp and wn themselves",
     "the product stays linear in the weight within 2 % over +-50 mV and over the weights' 100 mV common-mode "
     "tolerance. Its gain falls as 1/T, which the multiplier_gain row allows for"),
]


def parameter_tables(parameters):
    unit_g, unit_v, unit_c = 1e9, 1e3, 1e12
    header = "| stage | " + " | ".join(CORNERS) + " |\n|---|---|---|---|"
    stage_lines = [header]
    for section, names in (("lowpass", ("gm1", "gm2")), ("allpass1", ("gm1", "gm2", "gm3", "gm4", "gm5")),
                           ("allpass2", ("gm1", "gm2", "gm3", "gm4", "gm5"))):
        for name in names:
            cells = []
            for corner in CORNERS:
                stage = parameters[corner][section]["stages"][name]
                cells.append(f"{fmt(stage['g'] * unit_g, 3)} nS, {fmt(stage['limit'] * unit_v, 3)} mV, "
                             f"{fmt(stage['offset'] * unit_v, 3)} mV")
            stage_lines.append(f"| {section} {name} | " + " | ".join(cells) + " |")

    node_lines = ["| quantity | " + " | ".join(CORNERS) + " |", "|---|---|---|---|"]

    def node_row(text, pick, scale=1.0, digits=4):
        cells = [fmt(pick(parameters[corner]) * scale, digits) for corner in CORNERS]
        node_lines.append(f"| {text} | " + " | ".join(cells) + " |")

    node_lines.append("| trim code | " + " | ".join(str(parameters[c]["code"]) for c in CORNERS) + " |")
    node_lines.append("| netlist of the block simulations | "
                      + " | ".join(parameters[corner]["netlist"] for corner in CORNERS) + " |")
    node_row("L0 pole g2/(2 pi Cd) (Hz)",
             lambda p: p["lowpass"]["stages"]["gm2"]["g"] / (2 * math.pi * p["lowpass"]["cd"]))
    node_row("lowpass Cd (pF)", lambda p: p["lowpass"]["cd"], unit_c)
    for section in ("allpass1", "allpass2"):
        node_row(f"{section} Cd (pF)", lambda p, s=section: p[s]["cd"], unit_c)
        node_row(f"{section} Co (pF)", lambda p, s=section: p[s]["co"], unit_c)
    node_row("summing gs (nS)", lambda p: p["summing"]["gs"], unit_g)
    node_row("summing Cs (pF)", lambda p: p["summing"]["cs"], unit_c)
    for section, key in (("lowpass", "noise"), ("allpass1", "noise"), ("allpass1", "output_noise"),
                         ("allpass2", "noise"), ("allpass2", "output_noise")):
        node_name = "output" if key == "output_noise" else ("L0" if section == "lowpass" else "core")
        node_row(f"{section} {node_name} noise, white (A^2/Hz)",
                 lambda p, s=section, k=key: p[s][k]["white"], digits=3)
        node_row(f"{section} {node_name} noise, flicker (A^2)",
                 lambda p, s=section, k=key: p[s][k]["flicker"], digits=3)

    multiplier_lines = ["| multiplier | " + " | ".join(CORNERS) + " |", "|---|---|---|---|"]
    for k in range(3):
        cells = []
        for corner in CORNERS:
            m = parameters[corner]["multipliers"][k]
            cells.append(f"{fmt(m['gain'] * 1e6, 3)} uA/V^2, L {fmt(m['l_limit'] * unit_v, 3)} mV "
                         f"(offset {fmt(m['l_offset'] * unit_v, 3)} mV), w {fmt(m['w_limit'] * unit_v, 3)} mV")
        multiplier_lines.append(f"| {k} | " + " | ".join(cells) + " |")
    return "\n".join(stage_lines), "\n".join(node_lines), "\n".join(multiplier_lines)


def records_tables(records, noise_values, noise_row, thd_values):
    snr = ["| corner | trim code | L0 (dB) | L1 (dB) | L2 (dB) | summed output (dB) |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        entry = records["corners"][corner]
        cells = [fmt(entry["snr_db"][key], 3) for key in ("l0", "l1", "l2", "out")]
        snr.append(f"| {corner} | {entry['code']} | " + " | ".join(cells) + " |")
    levels = sorted({level for corner in CORNERS for level, _ in records["corners"][corner]["thd_l2"]})
    thd = ["| input peak (mV) | " + " | ".join(CORNERS) + " |", "|---|---|---|---|"]
    for level in levels:
        cells = []
        for corner in CORNERS:
            found = [value for peak, value in records["corners"][corner]["thd_l2"] if peak == level]
            cells.append(f"{fmt(found[0], 3)} dBc" if found else "-")
        thd.append(f"| {fmt(level)} | " + " | ".join(cells) + " |")
    transistors = [corner_cell(thd_values.get(corner, [])) for corner in CORNERS]
    thd.append("| 10, transistors (thd row) | "
               + " | ".join(cell if cell == "-" else f"{cell} dBc" for cell in transistors) + " |")
    noise = ["| corner | model (uVrms) | transistors, noise row (uVrms) | limit |", "|---|---|---|---|"]
    for corner in CORNERS:
        noise.append(f"| {corner} | {fmt(records['corners'][corner]['noise_l2_uvrms'], 3)} | "
                     f"{corner_cell(noise_values.get(corner, []))} | {limit_text(noise_row)} |")
    return "\n".join(snr), "\n".join(thd), "\n".join(noise)


def mismatch_table(run, rows):
    lines = ["| row | corner | mean | sigma | least | greatest |", "|---|---|---|---|---|---|"]
    for entry in rows:
        if not entry["row"].get("samples") or entry["row"].get("statistic"):
            continue
        unit = entry["row"].get("unit", "")
        for corner in CORNERS:
            samples = [(v["value"], v["where"]) for v in run.row_values(entry["name"])
                       if v["corner"] == corner and v["value"] is not None]
            if not samples:
                continue
            numbers = np.array([s[0] for s in samples])
            worst = max(samples)
            sigma = float(np.std(numbers, ddof=1)) if len(numbers) > 1 else 0.0
            sample = worst[1].split(None, 1)[1]
            lines.append(f"| {entry['name']} | {corner} | {fmt(float(numbers.mean()), 3)} {unit} | "
                         f"{fmt(sigma, 3)} {unit} | {fmt(float(numbers.min()), 4)} {unit} | "
                         f"{fmt(worst[0], 4)} {unit} ({sample}) |")
    return "\n".join(lines)


def pole_table(run):
    points = run.row_values("pole")
    codes = {}
    for corner in CORNERS:
        found = {printed(os.path.join(folder, "command.log"), "code") for folder in run.bench_folders("pole")
                 if os.path.basename(folder).startswith(corner + "_")}
        if not found:
            raise DatasheetError(f"{run.folder}/spec/pole holds no run at {corner}")
        codes[corner] = ", ".join(str(int(code)) for code in sorted(found))
    supplies = sorted({_at(v["where"], "temp", "vdd")["vdd"] for v in points})
    lines = ["| corner | trim code | temperature | " + " | ".join(f"{vdd} V" for vdd in supplies) + " |",
             "|---|---|---|" + "---|" * len(supplies)]
    for corner in CORNERS:
        temps = sorted({_at(v["where"])["temp"] for v in points if v["corner"] == corner})
        for temp in temps:
            cells = []
            for vdd in supplies:
                found = [v["value"] for v in points
                         if v["corner"] == corner and _at(v["where"]) == {"temp": temp, "vdd": vdd}]
                cells.append(f"{fmt(found[0])} Hz" if found else "-")
            lines.append(f"| {corner} | {codes[corner]} | {fmt(temp)} C | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def multiplier_table(points):
    lines = ["| corner | temperature | gain (V/V) | gain x T/300 K |", "|---|---|---|---|"]
    for corner in CORNERS:
        for temp in sorted({p["temp"] for p in points if p["corner"] == corner}):
            chosen = [p for p in points if p["corner"] == corner and p["temp"] == temp]
            gains = [p["gain"] for p in chosen]
            scaled = [p["gain_t300"] for p in chosen]
            lines.append(f"| {corner} | {fmt(temp)} C | {corner_cell(gains)} | {corner_cell(scaled)} |")
    return "\n".join(lines)


def build(root=ROOT, signoff_dir=None, model_dir=None, records_path=None, out_dir=None):
    signoff_dir = signoff_dir or os.path.join(root, "build", "signoff")
    model_dir = model_dir or os.path.join(root, "build", "model")
    records_path = records_path or os.path.join(model_dir, "records.json")
    out_dir = out_dir or os.path.join(root, "doc")

    # records first, so that nothing is written when one is missing
    channel = Run("lagwell", signoff_dir, root)
    core = Run("lagwell_core", signoff_dir, root)
    parameters = read_parameters(model_dir)
    records = read_records(records_path)
    layout_png = os.path.join(root, "doc", "core_layout.png")
    if not os.path.exists(layout_png):
        raise DatasheetError(f"layout picture {layout_png} is missing")
    area = core.report["figures"].get("lagwell_core.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{core.report_path} has no figure lagwell_core.area_um2")

    channel_rows = result_rows(channel)
    core_rows = result_rows(core)
    specification = [r for r in channel_rows if r["locked"]]
    own = [r for r in channel_rows if not r["locked"]] + core_rows
    named = {r["name"]: r for r in channel_rows}
    for name in ("pole", "impulse_l0", "impulse_l1", "impulse_l2", "noise", "multiplier_gain"):
        if name not in named:
            raise DatasheetError(f"signoff/lagwell.toml has no row {name}, which the datasheet plots")
    power_log = os.path.join(channel.run_folder("power", "tt_27C_3v0"), "command.log")
    vcm, wcm = printed(power_log, "vcm_v"), printed(power_log, "wcm_v")
    multiplier = multiplier_points(channel)
    typed = records["typed_in"] or any(p["typed_in"] for p in parameters.values())
    made = {p.get("commit") for p in parameters.values()}
    if not typed and (len(made) != 1 or None in made):
        raise DatasheetError("the model's parameter files do not name one commit; run make model again")
    made = made.pop() if len(made) == 1 else None
    runs = (f"make model and make model-records at {made}" if made == records["commit"]
            else f"make model at {made} and make model-records at {records['commit']}")
    model_label = TYPED_IN if typed else f"{MODEL}, {runs}, parameters from the {records['netlist']}"

    os.makedirs(out_dir, exist_ok=True)
    impulse_png, impulse_where = plot_impulse(channel, out_dir)
    pole_png = plot_pole(channel, out_dir)
    noise_png = plot_noise(channel, out_dir)
    mismatch_png = plot_mismatch(channel, out_dir, named["impulse_l2"]["row"]["max"])
    multiplier_png = plot_multiplier(channel, multiplier, out_dir)
    layout_link = os.path.relpath(layout_png, out_dir)
    layout_commit = subprocess.run(["git", "-C", root, "log", "-1", "--format=%h", "--", "doc/core_layout.png"],
                                   capture_output=True, text=True).stdout.strip() or "not committed"

    text = []
    add = text.append
    add("<!-- Generated by lagwell/datasheet.py (make datasheet) from the recorded runs below. Do not edit. -->")
    add("# Lagwell datasheet\n")
    if typed:
        add("**The model figures in this copy are typed-in test values, not the model's records.** They come "
            "from the test cases of the datasheet generator and only show the layout of the model's tables.\n")
    add("Lagwell is one channel of the kernel front end of an implantable hippocampal prosthesis, on IHP SG13G2. "
        "A differential spike train drives a gm-C lowpass section, whose output is the zeroth Laguerre function "
        "L0, and two identical all-pass sections give L1 and L2. Three Gilbert multipliers scale L0, L1 and L2 by "
        "weights that arrive as differential voltages, and their output currents meet in one summing load, "
        "which gives the estimate of the post-synaptic potential. A weak-inversion beta multiplier sets every "
        "transconductance from one trimmed rppd resistor, so gm/C, and with it the 100 Hz pole of L0, holds "
        "from 0 to 70 C and from 2.5 to 3.6 V. Every device is a thick-oxide sg13_hv transistor.\n")
    add(DIAGRAM + "\n")
    add("The lowpass and the first all-pass form the core, which is drawn. The rest of the channel is "
        "simulated from its schematics around the extracted core, so most figures below come from the "
        f"{EXTRACTED_CORE}.\n")

    add("## Runs\n")
    add("Every figure names the run that made it. The sign-off runs are `signoff run` of each configuration, "
        "and the model's figures come from its parameter files and long records.\n")
    add("| run | what ran | commit |\n|---|---|---|")
    for run in (channel, core):
        add(f"| {run.name} | `signoff run signoff/{run.name}.toml`, signoff {run.report['version']}, verdict "
            f"{run.report['verdict']} | {run.commit}, {run.commit_phrase} |")
    typed_note = " (typed-in test values)" if typed else ""
    origin = "" if typed else f", block simulations of the {parameters['tt_27C_3v0']['netlist']} at each corner"
    add(f"| model parameters | make model, {os.path.relpath(model_dir, root)}/CORNER.json{typed_note}{origin} | "
        f"{made or 'not recorded'} |")
    add(f"| model records | make model-records, {os.path.relpath(records_path, root)}{typed_note}, "
        f"{fmt(records['duration_s'])} s spike trains at {fmt(records['spike_rate_hz'])} spikes per second, "
        f"seed {records['seed']} | {records['commit'] or 'not recorded'} |\n")

    add("## Operating conditions\n")
    add("The channel runs from the implant's rectified rail. Every row below holds at the three corners "
        "unless it names fewer.\n")
    add("| corner | process | temperature | supply | resistors, capacitors, HBTs |\n|---|---|---|---|---|")
    for corner in channel.configuration["corners"]:
        passive = corner.get("res", "typical")
        add(f"| {corner['name']} | {corner['process']} | {fmt(corner['temp'])} C | {corner['vdd']:.1f} V | "
            f"{passive} |")
    add("")

    add("## Ports\n")
    add("| port | direction | level | function |\n|---|---|---|---|")
    for port in PORTS:
        add("| " + " | ".join(port) + " |")
    add(f"| vcm | output | {fmt(vcm, 3)} V at tt_27C_3v0 | common-mode level for the input pins |")
    add(f"| wcm | output | {fmt(wcm, 3)} V at tt_27C_3v0 | common-mode level for the weight pins |\n")
    add("vcm and wcm are bias outputs for the host's input and weight drivers and carry no load current. "
        f"Their levels are the power bench's averages at tt_27C_3v0 ({EXTRACTED_CORE}, {channel.tag}). "
        "The trim pins are static levels held by the host chip.\n")

    add("## Results\n")
    add("Each figure is as the sign-off printed it. A corner column gives the least and the greatest value of "
        "the row at that corner, over its temperatures, supplies, weight sets, loops or mismatch samples. "
        "Worst is the figure that the row is judged on, and margin is its distance from the limit, negative "
        "where the row is unmet. Stretch rows are printed and gate nothing.\n")
    add("### Rows of the specification\n")
    add(results_table(specification) + "\n")
    add("### The project's own rows\n")
    add("These rows hold design checks that the specification does not name.\n")
    add(results_table(own) + "\n")
    pending = [r for r in channel_rows + core_rows if r["item"] is not None and r["item"].get("pending")]
    if pending:
        add("Rows that stand in the pending list are unmet. The sign-off printed for them:\n")
        for entry in pending:
            add(f"- {entry['name']}: {entry['item']['text']}")
        add("")

    add("### Pole over temperature and supply\n")
    add("The trim code is chosen once per process corner at 27 C and 3.0 V, and then held at every temperature "
        f"and supply ({EXTRACTED_CORE}, {channel.tag}).\n")
    add(pole_table(channel) + "\n")
    add(f"![L0 pole over temperature and supply]({pole_png})\n")

    add("### Impulse response\n")
    add(f"The impulse bench drives one 50 mV, 100 us spike at code 16. The plot shows {impulse_where}, the sample "
        "with the middle L2 error of that corner, against the ideal functions at the poles and gain that the "
        f"bench's own fit finds ({EXTRACTED_CORE}, {channel.tag}).\n")
    add(f"![Impulse responses of L0, L1 and L2]({impulse_png})\n")

    add("### Mismatch\n")
    add(f"Each impulse row takes 10 fixed-seed mismatch samples at every corner ({EXTRACTED_CORE}, {channel.tag}).\n")
    add(mismatch_table(channel, specification) + "\n")
    add(f"![Impulse error of every mismatch sample]({mismatch_png})\n")

    add("### Noise\n")
    add("L2 output noise from .noise, integrated from 1 Hz to 1 kHz for the noise row "
        f"({EXTRACTED_CORE}, {channel.tag}).\n")
    add(f"![L2 output noise spectrum]({noise_png})\n")

    add("### Multiplier gain\n")
    add("The gain from L to the summed output is a ratio of bias-derived conductances times 1/(n UT), so it "
        "falls as 1/T by physics. The multiplier_gain row therefore holds the gain times T/300 K, with every "
        "weight at +50 mV and the weights' common mode 100 mV below, at and above wcm. Each cell gives the "
        f"least and greatest over supply and common mode ({SCHEMATIC}: bias, Gilbert cells and summing load, "
        f"{channel.tag}).\n")
    add(multiplier_table(multiplier) + "\n")
    add(f"![Multiplier gain over temperature]({multiplier_png})\n")

    add("## Drawn core\n")
    add(f"The core measures {fmt(area / 1e6, 3)} mm2 ({fmt(area, 6)} um2, the lvs check's figure "
        f"lagwell_core.area_um2, extracted layout, {core.tag}). Its checks in that run:\n")
    add("| check | status | result |\n|---|---|---|")
    for name in ("drc", "lvs", "pex"):
        check = core.report["checks"].get(name)
        if not isinstance(check, dict) or "status" not in check:
            raise DatasheetError(f"{core.report_path} is garbled: no {name} check")
        result = "; ".join(item.get("text", "") for item in check.get("items", []))
        add(f"| {name} | {check['status']} | {result} |")
    add("")
    add(f"![Drawn core]({layout_link})\n")
    add(f"The picture is drawn from the layout by make core-png and was committed at {layout_commit}; this "
        "datasheet does not redraw it.\n")

    add("## Model\n")
    add("The Python model (lagwell.model.Channel) gives each section a transconductance, a capacitance, a tanh "
        "limit, an offset and a noise density, read from block simulations at the same corner, and runs long "
        f"spike trains that are too long for the sign-off. Every figure in this section is labelled {model_label}.\n")
    stages, nodes, multipliers = parameter_tables(parameters)
    add(f"Stages, as transconductance, tanh limit and input offset ({model_label}):\n")
    add(stages + "\n")
    add(f"Nodes, noise and the L0 pole that the parameters give ({model_label}):\n")
    add(nodes + "\n")
    add(f"Multipliers, as gain, Laguerre-side limit and offset, and weight-side limit ({model_label}):\n")
    add(multipliers + "\n")
    snr, thd, noise = records_tables(records, named["noise"]["corners"], named["noise"]["row"],
                                     named["thd"]["corners"] if "thd" in named else {})
    add(f"SNR of the long spike trains ({model_label}, {fmt(records['duration_s'])} s at "
        f"{fmt(records['spike_rate_hz'])} spikes per second, seed {records['seed']}):\n")
    add(snr + "\n")
    add(f"THD of L2 against the input level ({model_label}), with the thd row's figure on transistors in "
        f"the last line ({EXTRACTED_CORE}, {channel.tag}):\n")
    add(thd + "\n")
    add("The model's stages are tanh curves, which keep the cubic term that the gm cells' split degeneration "
        "cancels, so the model reads more distortion than the transistors. Its THD is not used for the THD "
        "row (doc/notes, model THD above the transistors').\n")
    add(f"L2 noise from 1 Hz to 1 kHz in the records ({model_label}), beside the noise row's figure "
        f"({EXTRACTED_CORE}, {channel.tag}):\n")
    add(noise + "\n")

    add("## Changes from the published design\n")
    add(f"Lagwell carries the Laguerre expansion of Volterra kernels of {REFERENCE} (section 5.2, figure 5.3, and "
        "section 5.5, figure 5.7) from its original process to SG13G2. The section numbers below are that "
        "dissertation's.\n")
    add("| what | published design | Lagwell | why |\n|---|---|---|---|")
    for change in CHANGES:
        add("| " + " | ".join(change) + " |")
    add("")

    add("## Checks that do not apply\n")
    add("Lagwell has no clocked logic, and the trim pins are static levels, so the sign-off's logic checks "
        "(a self-checking bench, a reset test and the OpenROAD flow) do not apply. In the run "
        f"{channel.tag} the report gives:\n")
    add("| checks | status | reason |\n|---|---|---|")
    groups = {}
    for name in ("logic", "liberty", "arcs", "reference"):
        check = channel.report["checks"].get(name)
        if isinstance(check, dict) and check.get("status") == "n/a":
            groups.setdefault((check["status"], "; ".join(check.get("notes", []))), []).append(name)
    for (status, reason), names in groups.items():
        add(f"| {', '.join(names)} | {status} | {reason} |")
    add("")

    path = os.path.join(out_dir, "datasheet.md")
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from the recorded runs.")
    parser.add_argument("--root", default=ROOT, help="project root (configurations, inputs, commit)")
    parser.add_argument("--signoff", help="folder of the sign-off runs (default ROOT/build/signoff)")
    parser.add_argument("--model", help="folder of the model's parameter files (default ROOT/build/model)")
    parser.add_argument("--records", help="the model's records (default MODEL/records.json)")
    parser.add_argument("--out", help="output folder (default ROOT/doc)")
    arguments = parser.parse_args(argv)
    try:
        path = build(os.path.abspath(arguments.root), arguments.signoff, arguments.model, arguments.records,
                     arguments.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
