"""CMFB bench: loop gain of each common-mode loop, broken at the CMFB amplifier's output.

A copy of the section is made whose xcmfb drives cmbrk instead of cmctl, with a series AC source
from cmbrk to cmctl. The amplifier output is a diode (low impedance) and cmctl only drives gates,
so voltage injection reads the loop gain T = -v(cmbrk)/v(cmctl) directly."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from lagwell import bench  # noqa: E402

LOOPS = {"xlp": "lagwell_lp", "xap1": "lagwell_ap", "xap2": "lagwell_ap"}


def broken_copy(netlist, cell):
    lines = bench.cmfb_break(netlist, cell, f"{cell}_brk", "cmbrk")
    lines.insert(-1, "vbrk cmctl cmbrk dc 0 ac 1")
    return "\n".join(lines)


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
    for instance, cell in LOOPS.items():
        channel = re.sub(rf"^({instance}\s.*\s){cell}\s*$", rf"\1{cell}_brk", bench.channel_text(),
                         flags=re.M | re.I)
        if f"{cell}_brk" not in channel:
            raise bench.BenchError(f"instance {instance} of {cell} is not in the channel")
        lines = [
            f"* cmfb loop of {instance}",
            f".include {env['header']}",
            f".include {env['netlist']}",
            broken_copy(netlist, cell),
            channel,
            "vsup vdd 0 {vdd}",
            bench.bench_include(),
            "vquietp sp spc 0",
            "vquietn spc sn 0",
            ".control",
            "set num_threads=1",
            "ac dec 20 0.1 10meg",
            f"let t = -v(xdut.{instance}.cmbrk) / v(xdut.{instance}.cmctl)",
            f"write loop_{instance}.raw t",
            ".endc",
            ".end",
        ]
        data = bench.run_deck(env["dir"], f"loop_{instance}", lines, ["frequency", "t"])
        margin, unity = phase_margin(data["frequency"], data["t"])
        print(f"{instance} unity-gain frequency {unity:.4g} Hz", file=sys.stderr)
        print(f"pm_deg = {margin:.4g}")


if __name__ == "__main__":
    main()
