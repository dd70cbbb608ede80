"""CMFB bench: loop gain of each common-mode loop, broken at the CMFB amplifier's output.

A copy of the section is made whose amplifier drives cmbrk instead of its control net, with a
series AC source from cmbrk to the control net, and copies of the cells above it use that copy. The
amplifier output is a diode (low impedance) and the control net only drives gates, so voltage
injection reads the loop gain T = -v(cmbrk)/v(control) directly. Five loops: the lowpass's, and
each all-pass section's core and output loops."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from lagwell import bench  # noqa: E402

CELLS = {"xcore": "lagwell_core", "xlp": "lagwell_lp", "xap1": "lagwell_ap", "xap2": "lagwell_ap"}

# instance path, amplifier, controlled net
LOOPS = [
    ("xcore.xlp", "xcmfb", "cmctl"),
    ("xcore.xap1", "xcmfb", "cmctl"),
    ("xcore.xap1", "xocmfb", "octl"),
    ("xap2", "xcmfb", "cmctl"),
    ("xap2", "xocmfb", "octl"),
]


def cell_of(netlist, instances, depth):
    """The cell of instance DEPTH along a path. Inside the drawn core's LVS netlist, which
    --schematic runs use, the sections are renamed lagwell_core_lp and lagwell_core_ap."""
    cell = CELLS[instances[depth]]
    if depth > 0 and instances[0] == "xcore":
        renamed = "lagwell_core_" + cell[len("lagwell_"):]
        if renamed in bench.defined(netlist):
            return renamed
    return cell


def broken_channel(netlist, path, amplifier, control):
    """Broken copies of every cell along PATH, the channel text that uses them, and the two probed nets."""
    instances = path.split(".")
    if instances[0] == "xcore" and bench.is_flat(netlist, "lagwell_core", instances[1]):
        net = f"{instances[1]}_{control}"
        lines = bench.flat_break(netlist, "lagwell_core", "lagwell_core_brk", net, f"{net}_brk")
        channel = bench.use_cell(bench.channel_text(), "xcore", "lagwell_core", "lagwell_core_brk")
        return "\n".join(lines), channel, (f"xcore.{net}_brk", f"xcore.{net}")
    cells = [cell_of(netlist, instances, depth) for depth in range(len(instances))]
    leaf = cells[-1]
    lines = bench.cmfb_break(netlist, leaf, f"{leaf}_brk", "cmbrk", amplifier=amplifier,
                             control=control)
    lines.insert(-1, f"vbrk {control} cmbrk dc 0 ac 1")
    copies = ["\n".join(lines)]
    for depth in range(len(instances) - 2, -1, -1):
        cell, child, child_cell = cells[depth], instances[depth + 1], cells[depth + 1]
        text = bench.subckt(netlist, cell)
        text = bench.use_cell(text, child, child_cell, f"{child_cell}_brk")
        copies.append(re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{cell}_brk", text, count=1,
                             flags=re.I))
    top = instances[0]
    channel = bench.use_cell(bench.channel_text(), top, CELLS[top], f"{CELLS[top]}_brk")
    return "\n".join(copies), channel, (f"{path}.cmbrk", f"{path}.{control}")


def phase_margin(freq, loop):
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise bench.BenchError("loop gain is below 1 at the lowest frequency")
    crossing = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossing.size == 0:
        raise bench.BenchError("loop gain never falls to 1")
    i = crossing[0]
    phase = np.unwrap(np.angle(loop))
    fraction = math.log(magnitude[i]) / math.log(magnitude[i] / magnitude[i + 1])
    log_f = math.log(freq[i]) + fraction * math.log(freq[i + 1] / freq[i])
    crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
    return 180 + math.degrees(crossing_phase), math.exp(log_f)


def main():
    env = bench.environment()
    netlist = bench.read(env["netlist"])
    for path, amplifier, control in LOOPS:
        copies, channel, (broken, driven) = broken_channel(netlist, path, amplifier, control)
        name = f"loop_{path.replace('.', '_')}_{amplifier}"
        lines = [
            f"* cmfb loop of {amplifier} in {path}",
            f".include {env['header']}",
            f".include {env['netlist']}",
            copies,
            channel,
            "vsup vdd 0 {vdd}",
            bench.bench_include(),
            "vquietp sp spc 0",
            "vquietn spc sn 0",
            ".control",
            "set num_threads=1",
            "ac dec 20 0.1 10meg",
            f"let t = -v(xdut.{broken}) / v(xdut.{driven})",
            f"write {name}.raw t",
            ".endc",
            ".end",
        ]
        data = bench.run_deck(env["dir"], name, lines, ["frequency", "t"])
        margin, unity = phase_margin(data["frequency"], data["t"])
        print(f"{amplifier} in {path}: unity-gain frequency {unity:.4g} Hz, margin {margin:.4g} degrees",
              file=sys.stderr)
        print(f"pm_deg = {margin:.4g}")


if __name__ == "__main__":
    main()
