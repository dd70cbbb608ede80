"""Trim search on the channel's L0 pole, shared by the pole and model benches."""

import math
import os

from . import bench, measure, nodeset

TARGET_HZ = 100.0
TAP_RATIO = 1.02


def l0_pole(env, code, temp, vdd, tag):
    """The L0 pole at CODE, TEMP and VDD. Where .op does not converge from the nodesets of make
    nodesets, the channel is powered up by a 100 us supply ramp at the point and the pole is taken
    again with the levels 10 ms later as its nodesets."""
    try:
        return _l0_pole(env, code, temp, vdd, tag, bench.bench_include(temp))
    except bench.BenchError:
        levels = settle(env, code, temp, vdd, f"{tag}_settle")
    path = os.path.join(env["dir"], f"{tag}_settle.inc")
    nodeset.write(path, levels, f"levels 10 ms after a 100 us supply ramp, code {code}, {temp} C, {vdd} V")
    return _l0_pole(env, code, temp, vdd, tag, bench.bench_include(nodesets=path))


def deck(env, title, sources, code, temp, vdd, analysis):
    """The channel at CODE, TEMP and VDD with SOURCES around it, running the control lines ANALYSIS."""
    return [
        f"* {title}, code {code}, {temp} C, {vdd} V",
        f".include {env['header']}",
        f".include {env['netlist']}",
        bench.missing_cells(bench.read(env["netlist"])),
        bench.channel_text(),
        *sources,
        ".control",
        "set num_threads=1",
        f"alterparam vdd={vdd}",
        f"alterparam code={code}",
        "reset",
        f"option temp={temp}",
        *analysis,
        ".endc",
        ".end",
    ]


def _l0_pole(env, code, temp, vdd, tag, sources):
    sources = ["vsup vdd 0 {vdd}", sources, "vacp sp spc dc 0 ac 0.5", "vacn spc sn dc 0 ac 0.5"]
    analysis = ["ac dec 20 10 1k", "let h = (v(xdut.l0p) - v(xdut.l0n)) / (v(sp) - v(sn))", f"write {tag}.raw h"]
    data = bench.run_deck(env["dir"], tag, deck(env, "pole", sources, code, temp, vdd, analysis),
                          ["frequency", "h"])
    if bench.op_fell_back(bench.read(os.path.join(env["dir"], f"{tag}.log"))):
        raise bench.BenchError(f"{tag}: .op fell back to ngspice's transient")
    pole, _ = measure.fit_pole_ac(data["frequency"], data["h"])
    return pole


def settle(env, code, temp, vdd, tag):
    """The channel's levels 10 ms after a 100 us supply ramp at CODE, TEMP and VDD."""
    sources = [f".include {os.path.join(bench.ROOT, 'benches', 'supply_ramp.inc')}", bench.channel_sources(),
               "vquietp sp spc 0", "vquietn spc sn 0", ".options method=gear trtol=1"]
    analysis = ["tran 10u 10m 0 20u", f"write {tag}.raw all"]
    bench.run_deck(env["dir"], tag, deck(env, "settle", sources, code, temp, vdd, analysis), [])
    found = nodeset.levels_of(os.path.join(env["dir"], f"{tag}.raw"))
    if found.get("xdut.xbias.wake", vdd) > 0.1 * vdd:
        raise bench.BenchError(f"{tag}: the start-up is still on 10 ms after the ramp")
    return found


def search(env):
    """The code whose pole is nearest 100 Hz (higher code, lower pole) among the two that bracket it.

    The string's taps step by 1.02, so the pole at code 16 puts the first guess within a code or two,
    and the search walks from there one code at a time."""
    poles = {}

    def pole_at(code):
        if code not in poles:
            poles[code] = l0_pole(env, code, 27, 3.0, f"search_{code:02d}")
        return poles[code]

    guess = 16 + round(math.log(pole_at(16) / TARGET_HZ) / math.log(TAP_RATIO))
    pole_at(min(max(guess, 0), 31))
    while True:
        above = [code for code in poles if poles[code] > TARGET_HZ]
        below = [code for code in poles if poles[code] <= TARGET_HZ]
        low = max(above) if above else None
        high = min(below) if below else None
        if low is not None and high is not None and high < low:
            raise bench.BenchError(f"pole is not monotonic in the code: {sorted(poles.items())}")
        if low is not None and high is not None and high - low == 1:
            return min((low, high), key=lambda code: abs(poles[code] - TARGET_HZ)), poles
        step = low + 1 if low is not None else high - 1
        if not 0 <= step <= 31:
            end = 31 if low is not None else 0
            return end, poles
        pole_at(step)
