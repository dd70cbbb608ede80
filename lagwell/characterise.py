"""Block characterisation of the channel for lagwell.model, at one corner and trim code."""

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import optimize

from . import bench, nodeset, raw, trim
from .model import PROCESSES, SUPPLIES, TEMPS, corner_name

# integrating nodes and wide-band nodes, in signal order
NODES = ("l0", "core1", "l1", "core2", "l2", "out")
INTEGRATING = ("l0", "core1", "core2")
NOISY = NODES[:-1]
STAGES = ("gm", "gm_feedback", "gm_output")

# bands: g well below a node's pole, C a decade above it (100 Hz and about 60 kHz)
BELOW = (1.0, 10.0)
ABOVE = {"integrating": (1e3, 1e4), "wide": (6e5, 6e6)}
NOISE_BAND = (1.0, 1e3)

SPREAD_TOLERANCE = 0.02
ADMITTANCE_TOLERANCE = 0.05
TANH_TOLERANCE = 0.01
NOISE_TOLERANCE = 0.2
MULTIPLIER_TOLERANCE = 0.01
AGREEMENT_TOLERANCE = 0.05

# stage sweeps over twice the 50 mV spike, the range the stages work in
STAGE_SPAN = 0.1
STAGE_STEP = 0.0025

# multiplier staircases: levels, and the time each is held and the edge between them
L_LEVELS = np.linspace(-0.15, 0.15, 13)
W_LEVELS = np.linspace(-0.1, 0.1, 9)
HOLD = 100e-6
EDGE = 2e-6
RAMP = 5
SETTLE_TOLERANCE = 5e-3

BOLTZMANN_VOLTS = 8.617333e-5


class FitError(ValueError):
    pass


# fits

def _finite(name, *arrays):
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise FitError(f"{name}: empty or non-finite data")


def _band(name, freq, band):
    mask = (freq >= band[0] * 0.999) & (freq <= band[1] * 1.001)
    if mask.sum() < 4:
        raise FitError(f"{name}: fewer than 4 points from {band[0]:g} to {band[1]:g} Hz")
    return mask


def _flat(name, values, tolerance=SPREAD_TOLERANCE):
    """Mean of VALUES, which must hold within TOLERANCE of it."""
    mean = float(np.mean(values))
    if mean == 0 or np.max(np.abs(values - mean)) > tolerance * abs(mean):
        raise FitError(f"{name}: moves more than {100 * tolerance:g} % over its band")
    return mean


def fit_admittance(freq, admittance, above, below=BELOW, tolerance=ADMITTANCE_TOLERANCE):
    """g = Re(Y) below a node's pole and C = Im(Y)/omega above it; returns (g, C).

    g + j omega C must then follow Y within TOLERANCE from the bottom of BELOW to the top of ABOVE."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    _finite("fit_admittance", freq, admittance)
    omega = 2 * math.pi * freq
    low = _band("fit_admittance", freq, below)
    high = _band("fit_admittance", freq, above)
    g = _flat("fit_admittance: Re(Y)", admittance[low].real)
    c = _flat("fit_admittance: Im(Y)/omega", admittance[high].imag / omega[high])
    if g <= 0 or c <= 0:
        raise FitError(f"fit_admittance: g = {g:.4g} S and C = {c:.4g} F, both must be positive")
    span = (freq >= below[0] * 0.999) & (freq <= above[1] * 1.001)
    error = np.abs(admittance[span] - (g + 1j * omega[span] * c)) / np.abs(admittance[span])
    if np.max(error) > tolerance:
        raise FitError(f"fit_admittance: g + j omega C misses Y by {100 * np.max(error):.1f} %")
    return g, c


def fit_transconductance(freq, values, band=BELOW):
    """Real transconductance from its complex values, flat over BAND. Every stage of the interface
    has a positive g in its equation, so a negative one is a stage wired the wrong way round."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    _finite("fit_transconductance", freq, values)
    x = values[_band("fit_transconductance", freq, band)]
    g = _flat("fit_transconductance", x.real)
    if np.max(np.abs(x.imag)) > SPREAD_TOLERANCE * abs(g):
        raise FitError("fit_transconductance: not real over its band")
    if g <= 0:
        raise FitError(f"fit_transconductance: g = {g:.4g} S, must be positive")
    return g


def fit_tanh(v, i, tolerance=TANH_TOLERANCE):
    """Least-squares i = g limit tanh((v - offset)/limit); returns (g, limit, offset)."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    _finite("fit_tanh", v, i)
    if v.size < 8 or v.size != i.size:
        raise FitError("fit_tanh: fewer than 8 points, or unequal lengths")
    peak = float(np.max(np.abs(i)))
    centre = np.argsort(np.abs(v))[:3]
    slope = float(np.polyfit(v[centre], i[centre], 1)[0])
    if peak == 0 or slope <= 0:
        raise FitError("fit_tanh: the current does not rise through zero")
    span = float(np.max(np.abs(v)))

    def residual(x):
        g, limit, offset = x
        return (g * limit * np.tanh((v - offset) / limit) - i) / peak

    fit = optimize.least_squares(residual, [slope, span, 0.0], x_scale=[slope, span, span / 100],
                                 bounds=([0, span / 100, -span], [np.inf, 100 * span, span]))
    g, limit, offset = (float(x) for x in fit.x)
    error = float(np.sqrt(np.mean(fit.fun**2)))
    if not fit.success or error > tolerance:
        raise FitError(f"fit_tanh: rms residual {100 * error:.2f} % of the peak current")
    return g, limit, offset


def fit_noise(freq, density, band=NOISE_BAND, tolerance=NOISE_TOLERANCE):
    """white + flicker/f fitted to a current noise density over BAND, both terms at least zero;
    returns (white, flicker). The fit is in relative terms, so every decade counts alike."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    _finite("fit_noise", freq, density)
    mask = _band("fit_noise", freq, band)
    f = freq[mask]
    s = density[mask]
    if np.any(s <= 0):
        raise FitError("fit_noise: the density is not positive over the band")
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    scale = np.max(matrix, axis=0)
    solution, _ = optimize.nnls(matrix / scale, np.ones_like(s))
    white, flicker = (float(x) for x in solution / scale)
    error = float(np.max(np.abs((white + flicker / f) / s - 1)))
    if error > tolerance:
        raise FitError(f"fit_noise: white + flicker/f misses the density by {100 * error:.1f} %")
    return white, flicker


def fit_multiplier(l, w, i, tolerance=MULTIPLIER_TOLERANCE):
    """Least-squares i = gain l_limit tanh((l - l_offset)/l_limit) w_limit tanh(w/w_limit);
    returns (gain, l_limit, l_offset, w_limit)."""
    l = np.asarray(l, dtype=float)
    w = np.asarray(w, dtype=float)
    i = np.asarray(i, dtype=float)
    _finite("fit_multiplier", l, w, i)
    if not l.size == w.size == i.size or l.size < 12:
        raise FitError("fit_multiplier: fewer than 12 points, or unequal lengths")
    peak = float(np.max(np.abs(i)))
    product = l * w
    if peak == 0 or np.dot(product, product) == 0:
        raise FitError("fit_multiplier: no product in the data")
    gain = float(np.dot(product, i) / np.dot(product, product))
    l_span = float(np.max(np.abs(l)))
    w_span = float(np.max(np.abs(w)))

    def residual(x):
        g, l_limit, l_offset, w_limit = x
        model = g * l_limit * np.tanh((l - l_offset) / l_limit) * w_limit * np.tanh(w / w_limit)
        return (model - i) / peak

    fit = optimize.least_squares(residual, [gain, l_span, 0.0, w_span],
                                 x_scale=[abs(gain), l_span, l_span / 100, w_span],
                                 bounds=([-np.inf, l_span / 100, -l_span, w_span / 100],
                                         [np.inf, 100 * l_span, l_span, 100 * w_span]))
    gain, l_limit, l_offset, w_limit = (float(x) for x in fit.x)
    error = float(np.sqrt(np.mean(fit.fun**2)))
    if not fit.success or error > tolerance:
        raise FitError(f"fit_multiplier: rms residual {100 * error:.2f} % of the peak current")
    return gain, l_limit, l_offset, w_limit


def own_noise(voltage, transfer):
    """Each node's own current noise density from the voltage noise densities along the chain.

    voltage[x] is node x's voltage noise density and transfer[x][y] the transimpedance from a
    current injected at node y to node x, for the nodes in signal order. A node's voltage noise is
    the sum, over itself and every node before it, of |transfer|^2 times that node's own current
    noise, so the own noise follows node by node. An all-pass output gets its section input's noise
    through gm5 and again through the core and gm3, and the transfer from the input node carries
    both paths with their signs."""
    names = list(voltage)
    own = {}
    for index, node in enumerate(names):
        rest = np.asarray(voltage[node], dtype=float).copy()
        for before in names[:index]:
            rest -= np.abs(transfer[node][before]) ** 2 * own[before]
        own[node] = rest / np.abs(transfer[node][node]) ** 2
        total = np.asarray(voltage[node], dtype=float) / np.abs(transfer[node][node]) ** 2
        if np.any(own[node] <= 1e-6 * total):
            raise FitError(f"own_noise: {node} has no noise of its own left, or less than its inputs bring")
    return own


# decks

def probes(netlist):
    """Each node's net pair in the channel."""
    return {
        "l0": ("xdut.l0p", "xdut.l0n"),
        "core1": bench.ap1_core_nets(netlist),
        "l1": ("xdut.l1p", "xdut.l1n"),
        "core2": ("xdut.xap2.corep", "xdut.xap2.coren"),
        "l2": ("xdut.l2p", "xdut.l2n"),
        "out": ("outp", "outn"),
    }


def sweep_plan():
    """Levels of each multiplier's L and weight sources, one a slot of HOLD, and the sampled slots
    of each multiplier.

    Each sweep opens with RAMP slots that bring its sources from zero to their first level, and the
    grid runs L up and down in turn, so every step is small and settles within its slot."""
    grid = []
    for index, w in enumerate(W_LEVELS):
        ls = L_LEVELS if index % 2 == 0 else L_LEVELS[::-1]
        grid += [(float(l), float(w)) for l in ls]
    sweeps = {f"multiplier{k}": {f"vl{k}": [l for l, _ in grid], f"vw{k}": [w for _, w in grid]}
              for k in range(3)}
    names = [name for levels in sweeps.values() for name in levels]
    plan = {name: [] for name in names}
    slots = {}
    for sweep, levels in sweeps.items():
        for name in names:
            first = levels[name][0] if name in levels else 0.0
            plan[name] += [first * (step + 1) / RAMP for step in range(RAMP)]
            plan[name] += levels.get(name, [0.0] * len(grid))
        end = len(plan[names[0]])
        slots[sweep] = np.arange(end - len(grid), end)
    return plan, slots, sweeps


def pwl(head, levels):
    points = ["0 0"]
    for slot, level in enumerate(levels):
        points.append(f"{slot * HOLD + EDGE:.6g} {level:.6g} {(slot + 1) * HOLD:.6g} {level:.6g}")
    return f"{head} pwl(" + "\n+ ".join(points) + ")"


class Point:
    """The decks of one characterisation, run in FOLDER."""

    def __init__(self, header, netlist, code, temp, vdd, folder):
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.code = int(code)
        self.temp = float(temp)
        self.vdd = float(vdd)
        self.folder = os.path.abspath(folder)
        self.text = bench.read(self.netlist)
        self.probes = probes(self.text)

    def title(self, what):
        return f"* characterisation: {what}, code {self.code}, {self.temp:g} C, {self.vdd:g} V"

    def preamble(self, what, nodesets=True):
        lines = [
            self.title(what),
            f".include {self.header}",
            f".include {self.netlist}",
            bench.missing_cells(self.text),
            bench.channel_text(),
            "vsup vdd 0 {vdd}",
            bench.bench_include(),
        ]
        if nodesets:
            # after the typical corner's, so these take over
            lines.append(f".include {os.path.join(self.folder, 'nodeset.inc')}")
        return lines

    def setup(self, name, channel=True):
        # option temp after reset, which takes the deck's .temp again
        return [
            "set num_threads=1",
            f"alterparam vdd={self.vdd}",
            *([f"alterparam code={self.code}"] if channel else []),
            "reset",
            f"option temp={self.temp}",
            "op",
            f"let ksource = v({'xdut.' if channel else ''}xbias.ksource)",
            f"write {name}_op.raw",
        ]

    def diff(self, node):
        p, n = self.probes[node]
        return f"v({p}) - v({n})"

    def run(self, name, lines, vectors):
        data = bench.run_deck(self.folder, name, lines, vectors)
        with open(os.path.join(self.folder, f"{name}.log")) as handle:
            if "transient op" in handle.read().lower():
                raise bench.BenchError(f"{name}: the operating point fell back to a transient one")
        ksource = raw.vector(raw.read_raw(os.path.join(self.folder, f"{name}_op.raw")), "ksource")
        ratio = float(np.real(ksource[0])) / (BOLTZMANN_VOLTS * (self.temp + 273.15) * math.log(8))
        if not 0.7 < ratio < 1.3:
            raise bench.BenchError(f"{name}: the bias runs at {ratio:.3f} of UT ln K / R")
        return data

    def operating_point(self):
        """The channel's operating point at this corner, and nodesets on every net from it for the
        other decks. Each operating point at ss_0C_2v5 took dynamic gmin stepping from the typical
        corner's nodesets, about 15 s each, and the AC and noise runs need 14 of them."""
        lines = self.preamble("operating point", nodesets=False)
        lines += ["vacp sp spc dc 0", "vacn spc sn dc 0", ".control"] + self.setup("operating_point")
        lines += ["write operating_point.raw ksource", ".endc", ".end"]
        self.run("operating_point", lines, [])
        levels = self.levels()
        with open(os.path.join(self.folder, "nodeset.inc"), "w") as handle:
            handle.write("* the channel's operating point, written by lagwell.characterise\n")
            handle.write("".join(f".nodeset v({net})={level:.6g}\n" for net, level in sorted(levels.items())))

    def levels(self):
        """Every net of the operating point."""
        vectors = raw.read_raw(os.path.join(self.folder, "operating_point_op.raw"))
        levels = {}
        for name, value in vectors.items():
            net = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            if "#" not in net and not net.startswith("i(") and net != "ksource":
                levels[net] = float(np.real(value[0]))
        if len(levels) < 100:
            raise bench.BenchError(f"operating_point_op.raw holds only {len(levels)} nets")
        return levels

    def admittance_deck(self):
        lines = self.preamble("node admittances and transfers")
        lines += ["vacp sp spc dc 0 ac 0", "vacn spc sn dc 0 ac 0", "", "* injections, i into p and out of n"]
        for node in NODES:
            p, n = self.probes[node]
            lines.append(f"iinj_{node} {n} {p} dc 0 ac 0")
        lines += [".control"] + self.setup("admittance")
        drives = [("in", ["alter vacp acmag=0.5", "alter vacn acmag=0.5"],
                   ["alter vacp acmag=0", "alter vacn acmag=0"])]
        drives += [(node, [f"alter iinj_{node} acmag=1"], [f"alter iinj_{node} acmag=0"]) for node in NODES]
        names = []
        for plot, (drive, on, off) in enumerate(drives, start=1):
            lines += on + ["ac dec 10 1 10meg"]
            for node in NODES + ("vin",):
                name = f"{node}_by_{drive}"
                lines.append(f"let {name} = {'v(inp) - v(inn)' if node == 'vin' else self.diff(node)}")
                names.append((plot, name))
            lines += off

        # every result into the last plot, for one raw file
        lines += [f"let {name} = ac{plot}.{name}" for plot, name in names if plot != len(drives)]
        lines += ["write admittance.raw " + " ".join(name for _, name in names), ".endc", ".end"]
        return lines, ["frequency"] + [name for _, name in names]

    def noise_deck(self):
        lines = self.preamble("node noise")
        lines += ["vacp sp spc dc 0 ac 0.5", "vacn spc sn dc 0 ac 0.5", "",
                  "* KLU gives wrong .noise results in ngspice 45", ".options sparse"]
        lines += [".control"] + self.setup("noise")
        for index, node in enumerate(NOISY):
            p, n = self.probes[node]
            lines += [f"noise v({p}, {n}) vacp dec 10 1 1k", f"setplot noise{2 * index + 1}",
                      f"let s_{node} = onoise_spectrum^2"]
        lines += [f"let s_{node} = noise{2 * index + 1}.s_{node}" for index, node in enumerate(NOISY[:-1])]
        lines += ["write noise.raw " + " ".join(f"s_{node}" for node in NOISY), ".endc", ".end"]
        return lines, ["frequency"] + [f"s_{node}" for node in NOISY]

    def copy_levels(self):
        """Nodesets for the sweep deck's copies, from the channel's operating point: the bias, the
        second all-pass's stages (a schematic in every netlist), the Gilbert cells and the summing
        load. Without them every operating point of that deck needed gmin stepping."""
        copies = {"xdut.xbias.": "xbias.", "xdut.xap2.xgm1a.": "xs_gm.", "xdut.xap2.xgm2.": "xs_gm_feedback.",
                  "xdut.xap2.xgm3.": "xs_gm_output.", "xdut.xgil0.": "xg0.", "xdut.xgil1.": "xg1.",
                  "xdut.xgil2.": "xg2.", "xdut.xsum.": "xsum."}
        nets = {"xdut.pbias": "pbias", "xdut.nbias": "nbias", "vcm": "vcm", "wcm": "wcm", "outp": "sop",
                "outn": "son"}
        levels = {}
        for net, level in self.levels().items():
            if net in nets:
                levels[nets[net]] = level
            for prefix, copy in copies.items():
                if net.startswith(prefix):
                    levels[copy + net[len(prefix):]] = level
        if not {"pbias", "nbias", "xbias.ksource"} <= set(levels):
            raise bench.BenchError("operating_point_op.raw lacks the bias nets")
        return levels

    def sweep_deck(self, levels, plan):
        """Copies of each stage kind with their outputs held at vcm, and of the three Gilbert cells
        into a summing load with their L held by sources, fed by a copy of the bias started from the
        channel's operating point. Sweeps through the whole channel took minutes a point.

        The stages are swept by .dc outwards from zero, because a sweep that started at the end of
        the range lost its operating point, and a staircase in time left the feedback stage's off
        side settling for milliseconds. The multipliers' grid is a staircase in one transient."""
        lines = [
            self.title("stage and multiplier sweeps"),
            f".include {self.header}",
            f".include {self.netlist}",
            bench.missing_cells(self.text),
            "vsup vdd 0 {vdd}",
            "",
            "* bias at the code",
            "xbias vdd 0 trim4 trim3 trim2 trim1 trim0 pbias nbias vcm wcm lagwell_bias",
        ]
        for bit in range(4, -1, -1):
            lines.append(f"vtrim{bit} trim{bit} 0 {self.vdd if self.code >> bit & 1 else 0}")
        lines += ["cw_pbias pbias 0 20f", "cw_nbias nbias 0 20f"]
        lines += [f".nodeset v({net})={level:.6g}" for net, level in sorted(levels.items())]
        lines += [
            "",
            "* vcm and wcm buffered, so the copies draw nothing from the bias",
            "evcm vcmb 0 vcm 0 1",
            "ewcm wcmb 0 wcm 0 1",
            "",
            "* stage copies",
            "vstage sd 0 dc 0",
            "egp gp vcmb sd 0 0.5",
            "egn gn vcmb sd 0 -0.5",
        ]
        for stage in STAGES:
            lines += [
                f"xs_{stage} vdd 0 gp gn {stage}_p {stage}_n pbias lagwell_{stage}",
                f"vh_{stage}_p {stage}_p vcmb 0",
                f"vh_{stage}_n {stage}_n vcmb 0",
            ]
        lines += ["", "* Gilbert copies into a summing load with the comparator load"]
        for k in range(3):
            lines += [
                pwl(f"vl{k} ld{k} 0", plan[f"vl{k}"]),
                pwl(f"vw{k} wd{k} 0", plan[f"vw{k}"]),
                f"elp{k} lp{k} vcmb ld{k} 0 0.5",
                f"eln{k} ln{k} vcmb ld{k} 0 -0.5",
                f"ewp{k} wp{k} wcmb wd{k} 0 0.5",
                f"ewn{k} wn{k} wcmb wd{k} 0 -0.5",
                f"xg{k} vdd 0 lp{k} ln{k} wp{k} wn{k} sop son pbias lagwell_gilbert",
            ]
        lines += [
            "xsum vdd 0 sop son nbias lagwell_sum",
            "csop sop 0 0.5p",
            "cson son 0 0.5p",
            ".options method=gear",
            ".control",
        ]
        lines += self.setup("sweep", channel=False)
        currents = " ".join(f"i_{stage}" for stage in STAGES)
        for side, sign in (("up", 1), ("down", -1)):
            lines.append(f"dc vstage 0 {sign * STAGE_SPAN:g} {sign * STAGE_STEP:g}")
            lines += [f"let i_{stage} = (i(vh_{stage}_p) - i(vh_{stage}_n)) / 2" for stage in STAGES]
            lines.append(f"write stage_{side}.raw v(sd) {currents}")
        stop = (len(plan["vl0"]) + 1) * HOLD
        lines += ["save v(sop) v(son)", f"tran {EDGE:g} {stop:g} 0 {HOLD / 10:g}",
                  "let out = v(sop) - v(son)", "write sweep.raw out", ".endc", ".end"]
        return lines

    def admittances(self):
        lines, vectors = self.admittance_deck()
        return self.run("admittance", lines, vectors)

    def noise(self):
        lines, vectors = self.noise_deck()
        return self.run("noise", lines, vectors)

    def sweeps(self):
        """The stage currents against their input, and each multiplier's L, weight and output."""
        plan, slots, sweeps = sweep_plan()
        data = self.run("sweep", self.sweep_deck(self.copy_levels(), plan), ["time", "out"])
        halves = [raw.read_raw(os.path.join(self.folder, f"stage_{side}.raw")) for side in ("down", "up")]
        stages = {}
        for name in ("v(sd)",) + tuple(f"i_{stage}" for stage in STAGES):
            down, up = (raw.vector(half, name) for half in halves)
            stages[name.removeprefix("i_")] = np.concatenate([down[:0:-1], up])
        stages["v"] = stages.pop("v(sd)")

        multipliers = []
        for k in range(3):
            ends = (slots[f"multiplier{k}"] + 1) * HOLD
            out = np.interp(ends, data["time"], data["out"])
            early = np.interp(ends - HOLD / 2, data["time"], data["out"])
            if np.max(np.abs(out - early)) > SETTLE_TOLERANCE * np.max(np.abs(out)):
                raise FitError(f"sweep: multiplier {k}'s output still moves at the end of its steps")
            levels = sweeps[f"multiplier{k}"]
            multipliers.append((np.array(levels[f"vl{k}"]), np.array(levels[f"vw{k}"]), out))
        return stages, multipliers


# parameter set

def _stage(g, kind, sign=1):
    """STAGE of the interface: the channel's g with the limit and offset of its kind's sweep. A stage
    wired with its inputs swapped (gm2, gm4, gm5) sees the node with the opposite sign, so its
    offset changes sign."""
    return {"g": g, "limit": kind[1], "offset": sign * kind[2]}


def _noise(fit):
    return {"white": fit[0], "flicker": fit[1]}


def parameters(admittance, noise, stages, multipliers):
    """The interface's parameter set from the three decks' results, and the table of each stage's g
    in the channel against its kind's sweep."""
    freq = admittance["frequency"]

    def t(node, drive):
        return admittance[f"{node}_by_{drive}"]

    y = {node: 1 / t(node, node) for node in NODES}
    nodes = {node: fit_admittance(freq, y[node], ABOVE["integrating" if node in INTEGRATING else "wide"])
             for node in NODES}
    kinds = {stage: fit_tanh(stages["v"], stages[stage]) for stage in STAGES}

    # noise at the noise run's frequencies, which the AC grid contains
    noise_freq = noise["frequency"]
    index = [int(np.argmin(np.abs(freq - f))) for f in noise_freq]
    if np.max(np.abs(freq[index] / noise_freq - 1)) > 1e-6:
        raise FitError("the noise frequencies are not on the AC grid")
    transfer = {x: {drive: t(x, drive)[index] for drive in NOISY} for x in NOISY}
    voltage = {node: np.real(noise[f"s_{node}"]) for node in NOISY}
    own = own_noise(voltage, transfer)
    densities = {node: fit_noise(noise_freq, own[node]) for node in NOISY}

    g1 = fit_transconductance(freq, t("l0", "in") / t("vin", "in") * y["l0"])
    result = {"lowpass": {
        "cd": nodes["l0"][1],
        "stages": {"gm1": _stage(g1, kinds["gm"]), "gm2": _stage(nodes["l0"][0], kinds["gm_feedback"], -1)},
        "noise": _noise(densities["l0"]),
    }}
    agreement = [("lowpass gm1", g1, kinds["gm"][0]),
                 ("lowpass gm2", nodes["l0"][0], kinds["gm_feedback"][0])]

    for section, source, core, out in (("allpass1", "l0", "core1", "l1"), ("allpass2", "l1", "core2", "l2")):
        g1 = fit_transconductance(freq, t(core, source) / t(source, source) * y[core])

        # y_out v_out = g3 v_core - g5 v_source, with the injection at the core and at the source
        matrix = np.stack([np.stack([t(core, core), -t(source, core)], axis=-1),
                           np.stack([t(core, source), -t(source, source)], axis=-1)], axis=1)
        right = np.stack([y[out] * t(out, core), y[out] * t(out, source)], axis=-1)
        g3, g5 = np.linalg.solve(matrix, right[..., None])[..., 0].T
        g3 = fit_transconductance(freq, g3)
        g5 = fit_transconductance(freq, g5)
        g2, g4 = nodes[core][0], nodes[out][0]
        result[section] = {
            "cd": nodes[core][1],
            "co": nodes[out][1],
            "stages": {
                "gm1": _stage(g1, kinds["gm"]),
                "gm2": _stage(g2, kinds["gm_feedback"], -1),
                "gm3": _stage(g3, kinds["gm_output"]),
                "gm4": _stage(g4, kinds["gm_output"], -1),
                "gm5": _stage(g5, kinds["gm_output"], -1),
            },
            "noise": _noise(densities[core]),
            "output_noise": _noise(densities[out]),
        }
        # the core's gm1 is two gm cells
        agreement += [(f"{section} gm1", g1, 2 * kinds["gm"][0]),
                      (f"{section} gm2", g2, kinds["gm_feedback"][0])]
        agreement += [(f"{section} {name}", g, kinds["gm_output"][0])
                      for name, g in (("gm3", g3), ("gm4", g4), ("gm5", g5))]

    gs, cs = nodes["out"]
    result["multipliers"] = []
    for l, w, out in multipliers:
        fit = fit_multiplier(l, w, gs * out)
        result["multipliers"].append(dict(zip(("gain", "l_limit", "l_offset", "w_limit"), fit)))
    result["summing"] = {"gs": gs, "cs": cs}
    return result, agreement


def agreement_table(agreement):
    lines = ["stage           channel g (S)   sweep g (S)   sweep - channel (%)"]
    for name, channel, sweep in agreement:
        lines.append(f"{name:15s} {channel:13.5g} {sweep:13.5g} {100 * (sweep / channel - 1):+10.2f}")
    return "\n".join(lines) + "\n"


def characterise(header, netlist, code, temp, vdd, folder, process, label=None, strict=True):
    """Run the decks in FOLDER and return the parameter set of the interface. HEADER holds the kit's
    libraries, NETLIST the cells (a flat lagwell_core is the extracted core). A stage whose sweep
    disagrees with its g in the channel by more than AGREEMENT_TOLERANCE fails when STRICT; the
    worst disagreement is kept in the set as stage_g_err_pct either way."""
    point = Point(header, netlist, code, temp, vdd, folder)
    if label is None:
        label = "extracted" if bench.is_flat(point.text, "lagwell_core", "xap1") else "schematic"
    point.operating_point()
    admittance = point.admittances()
    noise = point.noise()
    stages, multipliers = point.sweeps()
    sections, agreement = parameters(admittance, noise, stages, multipliers)

    with open(os.path.join(point.folder, "g_agreement.txt"), "w") as handle:
        handle.write(agreement_table(agreement))
    name, channel, sweep = max(agreement, key=lambda row: abs(row[2] / row[1] - 1))
    if strict and abs(sweep / channel - 1) > AGREEMENT_TOLERANCE:
        raise FitError(f"{name}: the sweep's g is {100 * (sweep / channel - 1):+.1f} % off the channel's")

    result = {"generator": "lagwell.characterise", "process": process, "temp": float(temp), "vdd": float(vdd),
              "code": int(code), "netlist": label, "stage_g_err_pct": 100 * abs(sweep / channel - 1),
              "stage_g_worst": name}
    result.update(sections)
    result["runs"] = point.folder
    return result


# make model

def prepare(folder, process, temp, vdd):
    """A run folder with the kit's corner libraries as a header, the project's schematics as the
    netlist and the kit's OSDI models; returns the environment of lagwell.trim."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write("\n".join([f"* {process}, {temp:g} C, {vdd:g} V, written by python3 -m lagwell.characterise",
                                *bench.kit_header(process, temp, vdd)]) + "\n")
    netlist = os.path.join(folder, "cells.spice")
    cells = {cell: text for cell, text in bench.project_cells().items() if cell != "lagwell_channel"}
    with open(netlist, "w") as handle:
        handle.write("* the project's schematics, written by python3 -m lagwell.characterise\n")
        handle.write("\n".join(cells.values()))
    bench.write_spiceinit(folder)
    return {"dir": folder, "header": header, "netlist": netlist, "temp": float(temp), "vdd": float(vdd)}


def ensure_nodesets(out):
    """The channel benches include build/nodeset/channel.inc. Where make nodesets has not written it
    (it needs the core's extraction), the schematic's nets are solved here and written there in the
    same form, so they only start the Newton iteration; make nodesets later adds the extracted nets."""
    path = os.path.join(bench.ROOT, "build", "nodeset", "channel.inc")
    if os.path.exists(path):
        return
    folder = os.path.join(out, "run", "nodeset")
    job = nodeset.start(folder, os.path.join(bench.ROOT, "cells", "lagwell_core.sp"))
    if job.wait() != 0:
        raise bench.BenchError(f"the channel's operating point failed: see {folder}/op.log")
    nets = nodeset.levels(folder)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    nodeset.write(path, nets, "generated by python3 -m lagwell.characterise: the schematic channel at tt, "
                  f"27 C, 3.0 V, {len(nets)} nets (make nodesets adds the extracted core's)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lagwell.characterise",
                                     description="the model's parameter sets at the 27 grid points")
    parser.add_argument("folder", nargs="?", default=os.path.join(bench.ROOT, "build", "model"))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    out = os.path.abspath(args.folder)
    runs = os.path.join(out, "run")
    start = time.time()
    made_at = bench.commit()
    ensure_nodesets(out)

    def search(process):
        env = prepare(os.path.join(runs, f"{process}_trim"), process, 27, 3.0)
        return trim.search(env)[0]

    def point(job):
        process, temp, vdd, code = job
        name = corner_name(process, temp, vdd)
        env = prepare(os.path.join(runs, name), process, temp, vdd)
        params = characterise(env["header"], env["netlist"], code, temp, vdd, env["dir"], process,
                              "schematic")
        params["commit"] = made_at
        path = os.path.join(out, f"{name}.json")
        with open(path, "w") as handle:
            json.dump(params, handle, indent=2)
            handle.write("\n")
        return path

    failures = []
    with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        searches = {process: pool.submit(search, process) for process in PROCESSES}
        codes = {}
        for process, future in searches.items():
            try:
                codes[process] = future.result()
                print(f"{process}: trim code {codes[process]} at 27 C and 3.0 V")
            except Exception as error:  # every failed run is listed, and the exit is non-zero
                failures.append(f"{process} trim search: {error}")
        jobs = [(process, temp, vdd, codes[process]) for process in PROCESSES if process in codes
                for temp in TEMPS for vdd in SUPPLIES]
        futures = {job: pool.submit(point, job) for job in jobs}
        for job, future in futures.items():
            try:
                print(f"wrote {future.result()}")
            except Exception as error:  # every failed run is listed, and the exit is non-zero
                failures.append(f"{corner_name(*job[:3])}: {error}")
    print(f"make model: {time.time() - start:.0f} s")
    if failures:
        print("make model failed:\n  " + "\n  ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
