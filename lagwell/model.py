"""Behavioural model of the Lagwell channel, built from block simulations at one corner."""

import glob
import json
import math
import os
from collections import namedtuple

import numpy as np
from scipy import linalg

from . import laguerre, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROCESSES = ("tt", "ss", "ff")
TEMPS = (0.0, 27.0, 70.0)
SUPPLIES = (2.5, 3.0, 3.6)
SECTIONS = ("lowpass", "allpass1", "allpass2", "multipliers", "summing")

# state vector: lowpass, first core, L1, second core, L2, summing output
INPUT = -1
REFREEZE = 1e-4
L0, L1, L2, OUT = 0, 2, 4, 5


class ParameterError(ValueError):
    pass


def corner_name(process, temp, vdd):
    supply = f"{vdd:.1f}" if vdd == round(vdd, 1) else f"{vdd:g}"
    return f"{process}_{temp:g}C_{supply.replace('.', 'v')}"


class _Reader:
    """Reads numbers out of a parameter set and names the source and key of any bad one."""

    def __init__(self, tree, source, offsets):
        self.tree, self.source, self.offsets = tree, source, offsets

    def error(self, path, text):
        return ParameterError(f"{self.source}: {'.'.join(str(key) for key in path)} {text}")

    def value(self, *path):
        node = self.tree
        for depth, key in enumerate(path):
            try:
                node = node[key]
            except (KeyError, IndexError, TypeError):
                raise self.error(path[:depth + 1], "is missing") from None
        return node

    def stage(self, *path):
        return Stage(self.number(*path, "g", rule="positive"), self.number(*path, "limit", rule="limit"),
                     self.offset(*path, "offset"))

    def offset(self, *path):
        return self.number(*path) if self.offsets else 0.0

    def noise(self, *path):
        return Noise(self.number(*path, "white", rule="non-negative"),
                     self.number(*path, "flicker", rule="non-negative"))

    def number(self, *path, rule="finite"):
        value = self.value(*path)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise self.error(path, f"is {value!r}, not a number")
        value = float(value)
        if not (math.isfinite(value) or (rule == "limit" and value == math.inf)):
            raise self.error(path, f"is {value}, not a finite number")
        if rule in ("positive", "limit") and value <= 0:
            raise self.error(path, f"is {value}, must be positive")
        if rule == "non-negative" and value < 0:
            raise self.error(path, f"is {value}, must not be negative")
        return value


def _conductance(g, limit, offset, v):
    """Effective conductance i(v) / (v - offset) of tanh stages, which is g at the offset."""
    x = (v - offset) / limit
    safe = np.where(x == 0, 1.0, x)
    return g * np.where(x == 0, 1.0, np.tanh(safe) / safe)


class Stage:
    """i(v) = g limit tanh((v - offset) / limit)"""

    def __init__(self, g, limit=math.inf, offset=0.0):
        self.g, self.limit, self.offset = g, limit, offset

    def current(self, v):
        if math.isinf(self.limit):
            return self.g * (v - self.offset)
        return self.g * self.limit * np.tanh((v - self.offset) / self.limit)


class Noise:
    """Current noise into a node, one-sided S_i(f) = white + flicker / f.

    The white part is a current held over each step, so its spectrum is flat only well below 1 / step,
    and a node whose pole is near or above the Nyquist rate (an all-pass output at a 10 us step) gets
    only part of its wide-band variance. The flicker part is Gaussian noise given a 1/f spectrum by
    FFT from 1 / duration up to the Nyquist rate, so it has no power below 1 / duration and wraps
    round the record."""

    def __init__(self, white=0.0, flicker=0.0):
        self.white, self.flicker = white, flicker

    def current(self, rng, steps, step):
        white = rng.normal(0.0, math.sqrt(self.white / (2 * step)), steps)
        frequency = np.fft.rfftfreq(steps, step)
        spectrum = rng.normal(size=frequency.size) + 1j * rng.normal(size=frequency.size)
        density = np.zeros_like(frequency)
        density[1:] = self.flicker / frequency[1:]
        if steps % 2 == 0:
            density[-1] = 0.0
        return white + np.fft.irfft(spectrum * np.sqrt(density * steps / (4 * step)), n=steps)


class Lowpass:
    """Cd dL0/dt = f1(vin) - f2(L0) + noise"""

    def __init__(self, reader, name="lowpass"):
        self.cd = reader.number(name, "cd", rule="positive")
        self.gm1, self.gm2 = (reader.stage(name, "stages", key) for key in ("gm1", "gm2"))
        self.noise = reader.noise(name, "noise")

    def wire(self, source, node):
        return [(self.cd, self.noise)], [(node, source, self.gm1, 1), (node, node, self.gm2, -1)]


class Allpass:
    """A lowpass core (gm1 about 2 gm2) and the output node
    Co dout/dt = f3(c) - f5(vin) - f4(out) + output noise"""

    def __init__(self, reader, name):
        self.core = Lowpass(reader, name)
        self.co = reader.number(name, "co", rule="positive")
        self.gm3, self.gm4, self.gm5 = (reader.stage(name, "stages", f"gm{index}") for index in (3, 4, 5))
        self.output_noise = reader.noise(name, "output_noise")

    def wire(self, source, core):
        out = core + 1
        nodes, couplings = self.core.wire(source, core)
        couplings += [(out, core, self.gm3, 1), (out, source, self.gm5, -1), (out, out, self.gm4, -1)]
        return nodes + [(self.co, self.output_noise)], couplings


class Multiplier:
    """i = gain l_limit tanh((L - l_offset) / l_limit) w_limit tanh(w / w_limit)"""

    def __init__(self, reader, index):
        path = ("multipliers", index)
        self.gain = reader.number(*path, "gain")
        self.l_limit = reader.number(*path, "l_limit", rule="limit")
        self.l_offset = reader.offset(*path, "l_offset")
        self.w_limit = reader.number(*path, "w_limit", rule="limit")

    def stage(self, weight):
        """The cell as a stage from L at a fixed weight."""
        return Stage(self.gain * Stage(1.0, self.w_limit).current(weight), self.l_limit, self.l_offset)


class Summing:
    """Cs dout/dt = sum_k i_k - gs out"""

    def __init__(self, reader):
        self.gs = reader.number("summing", "gs", rule="positive")
        self.cs = reader.number("summing", "cs", rule="positive")

    def wire(self, sources, node, stages):
        couplings = [(node, source, stage, 1) for source, stage in zip(sources, stages)]
        return [(self.cs, None)], couplings + [(node, node, Stage(self.gs), -1)]


Response = namedtuple("Response", "time vin l0 l1 l2 out")


def _parse(path):
    def reject(name):
        raise ValueError(f"{name} is not a finite number")

    try:
        with open(path) as handle:
            tree = json.load(handle, parse_constant=reject)
    except ValueError as error:
        raise ParameterError(f"{path}: not a valid parameter file ({error})") from None
    if not isinstance(tree, dict):
        raise ParameterError(f"{path}: not a JSON object")
    return tree


def _bracket(value, grid):
    """Grid points around value with their linear weights."""
    if value in grid:
        return [(float(value), 1.0)]
    for low, high in zip(grid, grid[1:]):
        if low < value < high:
            share = (value - low) / (high - low)
            return [(low, 1.0 - share), (high, share)]
    raise ValueError(f"{value} is outside {grid[0]:g} to {grid[-1]:g}")


def _blend(trees, weights):
    first = trees[0]
    if isinstance(first, dict):
        return {key: _blend([tree[key] for tree in trees], weights)
                for key in first if all(key in tree for tree in trees)}
    if isinstance(first, list):
        return [_blend(list(items), weights) for items in zip(*trees)]
    if isinstance(first, (int, float)):
        return sum(weight * float(tree) for weight, tree in zip(weights, trees))
    return first


class Channel:
    """Lowpass, two all-pass sections, three multipliers and the summing output at one corner."""

    def __init__(self, parameters, source="parameters", offsets=True):
        reader = _Reader(parameters, source, offsets)
        self.process = reader.value("process")
        if self.process not in PROCESSES:
            raise reader.error(["process"], f"is {self.process!r}, not one of {', '.join(PROCESSES)}")
        self.temp = reader.number("temp")
        self.vdd = reader.number("vdd")
        self.lowpass = Lowpass(reader)
        self.allpass = [Allpass(reader, "allpass1"), Allpass(reader, "allpass2")]
        if not isinstance(reader.value("multipliers"), list) or len(reader.value("multipliers")) != 3:
            raise reader.error(["multipliers"], "must list exactly three multipliers")
        self.multipliers = [Multiplier(reader, index) for index in range(3)]
        self.summing = Summing(reader)
        self.parameters, self.source = parameters, source

    @property
    def name(self):
        return corner_name(self.process, self.temp, self.vdd)

    @classmethod
    def from_parameters(cls, parameters):
        """One parameter set, as a dict (where a limit may be inf) or a file."""
        if isinstance(parameters, dict):
            return cls(parameters)
        return cls(_parse(parameters), str(parameters))

    @classmethod
    def at_corner(cls, process, vdd, temp, directory="build/model"):
        """Parameters interpolated linearly in temp and vdd between the grid files. A relative
        directory is taken from the project root."""
        if process not in PROCESSES:
            raise ValueError(f"process {process!r} is not modelled; use one of {', '.join(PROCESSES)}")
        if not 0 <= temp <= 70:
            raise ValueError(f"temp {temp} C is outside 0 to 70 C")
        if not 2.5 <= vdd <= 3.6:
            raise ValueError(f"vdd {vdd} V is outside 2.5 to 3.6 V")
        cells = glob.glob(os.path.join(ROOT, "cells", "*.sp"))
        if not cells:
            raise FileNotFoundError(f"no cells/*.sp under {ROOT} to date the parameter files against")
        newest = max(cells, key=os.path.getmtime)

        folder = os.path.join(ROOT, directory)
        sets, weights, paths = [], [], []
        for grid_temp, temp_weight in _bracket(temp, TEMPS):
            for grid_vdd, vdd_weight in _bracket(vdd, SUPPLIES):
                name = corner_name(process, grid_temp, grid_vdd)
                path = os.path.join(folder, name + ".json")
                if not os.path.exists(path):
                    raise FileNotFoundError(f"{path} is missing; run make model")
                if os.path.getmtime(path) < os.path.getmtime(newest):
                    raise ParameterError(f"{path} is stale, older than {newest}; run make model")
                channel = cls(_parse(path), path)
                if channel.name != name:
                    raise ParameterError(f"{path}: process, temp and vdd read {channel.name}")
                sets.append(channel.parameters)
                weights.append(temp_weight * vdd_weight)
                paths.append(path)

        blended = {key: _blend([parameters[key] for parameters in sets], weights) for key in SECTIONS}
        blended.update(process=process, temp=float(temp), vdd=float(vdd), sources=paths)
        for key in ("code", "netlist"):
            values = {parameters.get(key) for parameters in sets}
            if len(values) == 1:
                blended[key] = values.pop()
        return cls(blended, f"{process} at {temp} C and {vdd} V")

    def pole_hz(self):
        return self.lowpass.gm2.g / (2 * math.pi * self.lowpass.cd)

    def respond(self, spikes, weights=(0, 0, 0), amplitude=0.05, width=100e-6, edge=10e-6, step=10e-6,
                duration=None, seed=1, noise=True, offset=True):
        """Response to a train of trapezoid spikes starting at the given times (s)."""
        spikes = np.asarray(spikes, dtype=float)
        if spikes.ndim != 1:
            raise ValueError(f"spike times must be one-dimensional, not of shape {spikes.shape}")
        if not np.all(np.isfinite(spikes)) or np.any(np.diff(spikes) < 0):
            raise ValueError("spike times must be finite and sorted")
        if duration is None:
            last = spikes[-1] if spikes.size else 0.0
            duration = last + 10 / (2 * math.pi * self.pole_hz())
        time = step * np.arange(max(1, round(duration / step)) + 1)
        vin = laguerre.pulse_train(time, spikes, width, amplitude, edge)
        return self.respond_input(time, vin, weights, seed, noise, offset)

    def respond_input(self, time, vin, weights=(0, 0, 0), seed=1, noise=True, offset=True):
        """Response to a differential input sampled on a uniform time grid.

        Over each step the input is held at the mean of its two end samples (its exact mean for a
        piecewise-linear input) and every stage at its effective conductance from the start of the
        step. The chain is then linear over the step and is advanced exactly by its matrix
        exponential, whose diagonal is each node's exp(-g dt / C), so the stiff all-pass output
        nodes need no smaller step."""
        time = np.asarray(time, dtype=float)
        vin = np.asarray(vin, dtype=float)
        if time.ndim != 1 or time.shape != vin.shape or time.size < 2:
            raise ValueError("time and vin must be one-dimensional and of the same length, at least 2")
        steps = np.diff(time)
        if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
            raise ValueError("respond_input needs a uniform, rising time grid")
        channel = self if offset else Channel(self.parameters, self.source, offsets=False)
        states = channel._run(vin, steps.mean(), weights, seed if noise else None)
        return Response(time, vin, states[:, L0], states[:, L1], states[:, L2], states[:, OUT])

    def _run(self, vin, step, weights, seed):
        if len(weights) != 3:
            raise ValueError(f"weights {weights!r}: give one for each of L0, L1 and L2")
        stages = [multiplier.stage(weight) for multiplier, weight in zip(self.multipliers, weights)]
        parts = [self.lowpass.wire(INPUT, L0), self.allpass[0].wire(L0, 1), self.allpass[1].wire(L1, 3),
                 self.summing.wire((L0, L1, L2), OUT, stages)]
        nodes = [node for part in parts for node in part[0]]
        couplings = [coupling for part in parts for coupling in part[1]]
        capacitance = np.array([node[0] for node in nodes])
        size = len(nodes)

        # stages from the input give their currents directly
        def drive(u):
            currents = np.zeros((np.size(u), size))
            for row, source, stage, sign in couplings:
                if source == INPUT:
                    currents[:, row] += sign * stage.current(u)
            return currents / capacitance

        forcing = drive((vin[:-1] + vin[1:]) / 2)
        if seed is not None:
            rng = np.random.default_rng(seed)
            for row, (_, density) in enumerate(nodes):
                if density is not None:
                    forcing[:, row] += density.current(rng, len(forcing), step) / capacitance[row]

        # stages from a node enter the matrix at their frozen conductance
        linked = [coupling for coupling in couplings if coupling[1] != INPUT]
        rows, sources, signs = (np.array([coupling[index] for coupling in linked]) for index in (0, 1, 3))
        g, limit, offset = (np.array([getattr(coupling[2], key) for coupling in linked])
                            for key in ("g", "limit", "offset"))
        scale = signs / capacitance[rows]

        def system(x):
            conductance = _conductance(g, limit, offset, x[sources])
            matrix, bias = np.zeros((size, size)), np.zeros(size)
            np.add.at(matrix, (rows, sources), scale * conductance)
            np.add.at(bias, rows, -scale * conductance * offset)
            return conductance, matrix, bias

        # operating point at the first sample
        x, start = np.zeros(size), drive(vin[:1])[0]
        for _ in range(200):
            _, matrix, bias = system(x)
            x, last = np.linalg.solve(matrix, -(start + bias)), x
            if np.max(np.abs(x - last)) <= 1e-12 * (1 + np.max(np.abs(x))):
                break
        else:
            raise ValueError("the channel has no operating point at the first input sample")

        # exact update of the frozen system
        # The update is kept while every conductance stays within REFREEZE of its frozen value, because
        # a matrix exponential at every step made a 10 s record take an hour.
        states = np.empty((len(vin), size))
        states[0] = x
        frozen = None
        for index, currents in enumerate(forcing, start=1):
            if frozen is None or np.any(np.abs(_conductance(g, limit, offset, x[sources]) - frozen)
                                        > REFREEZE * np.abs(frozen)):
                frozen, matrix, bias = system(x)
                transition = linalg.expm(matrix * step)
                integral = np.linalg.solve(matrix, transition - np.eye(size))
                held = integral @ bias
            x = transition @ x + integral @ currents + held
            states[index] = x
        return states


def worst(channels, figure, larger_is_worse=True):
    """The channel with the worst figure(channel), as (channel, value). Ties go to the name that
    sorts first, so the order of channels does not matter."""
    channels = list(channels)
    named = {channel.name: channel for channel in channels}
    if len(named) != len(channels):
        raise ValueError("two channels have the same name")
    values = {name: float(figure(channel)) for name, channel in named.items()}
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name}: the figure is {value}")
    name, value = measure.worst(values, larger_is_worse)
    return named[name], value
