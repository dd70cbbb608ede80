"""Current sigma of candidate tail units, each on a diode of its own kind, at the three corners.

A unit's current sigma is its Vt sigma times its gm/ID. The candidates carry one PU (0.8 nA at
27 C) and differ in inversion level: the drawn 8 x 8 mesh of 1 um x 10 um fingers, a stack of 64
narrow 0.3 um x 10 um devices in series, and the mesh's 64 fingers as one series chain.
Run: python3 benches/tail_units.py [folder]."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lagwell import bench  # noqa: E402

CORNERS = {
    "tt_27C_3v0": ("tt", 27, 3.0),
    "ss_0C_2v5": ("ss", 0, 2.5),
    "ff_70C_3v6": ("ff", 70, 3.6),
}
AVT_P = 4.5e-3


def chain(name, width, count):
    """A subcircuit of COUNT pMOS of WIDTH x 10 um in series, interior diffusions shared."""
    lines = [f".subckt {name} d g s b"]
    nodes = ["s"] + [f"r{k}" for k in range(1, count)] + ["d"]
    end, shared = 0.34 * width, 0.19 * width
    for k in range(count):
        source = end if k == 0 else shared
        drain = end if k == count - 1 else shared
        lines.append(f"XM{k + 1} {nodes[k + 1]} g {nodes[k]} b sg13_hv_pmos w={width}u l=10u ng=1 "
                     f"ad={drain:.3g}p as={source:.3g}p pd={2 * width + 0.76:.3g}u ps={2 * width + 0.76:.3g}u")
    lines.append(f".ends {name}")
    return "\n".join(lines)


# name, subcircuit, its text (None for the drawn cell), gate area of one draw (um2), draws
UNITS = [
    ("mesh", "lagwell_pu_array", None, 80.0, 8),
    ("stack", "unit_stack", chain("unit_stack", 0.3, 64), 3.0, 64),
    ("chain", "unit_chain", chain("unit_chain", 1.0, 64), 10.0, 64),
]


def deck(corner, cell, text):
    process, temp, vdd = CORNERS[corner]
    source = text if text else f".include {os.path.join(bench.ROOT, 'cells', cell + '.sp')}"
    lines = ["* tail unit on its own diode"] + bench.kit_header(process, temp, vdd) + [
        source,
        f"vdd vdd 0 {vdd}",
        f"iref g 0 {{0.8n*({temp}+273.15)/300.15}}",
        f"xdiode g g vdd vdd {cell}",
        "vshift gt g dc 0",
        f"xtail d gt vdd vdd {cell}",
        "vd d 0 0.95",
        ".control", "set num_threads=1",
        "dc vshift -1m 1m 1m",
        "let id = -i(vd)",
        "let gmid = (id[0] - id[2]) / 2m / id[1]",
        "let vsg = v(vdd)[1] - v(g)[1]",
        "echo result $&gmid $&vsg",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(folder):
    os.makedirs(folder, exist_ok=True)
    bench.write_spiceinit(folder)
    print("| corner | unit | gate area (um2) | VSG (V) | gm/ID (1/V) | Vt sigma (mV) | current sigma (%) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for name, cell, text, area, draws in UNITS:
            path = os.path.join(folder, f"{name}_{corner}.sp")
            with open(path, "w") as handle:
                handle.write(deck(corner, cell, text))
            result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                                    capture_output=True, text=True, timeout=600)
            found = re.search(r"^result (\S+) (\S+)", result.stdout, re.M)
            if result.returncode != 0 or not found:
                raise bench.BenchError(f"ngspice failed on {path}")
            gmid, vsg = float(found.group(1)), float(found.group(2))
            sigma_vt = AVT_P / math.sqrt(area * draws)
            print(f"| {corner} | {name} | {area * draws:.0f} | {vsg:.3f} | {gmid:.2f} | "
                  f"{1e3 * sigma_vt:.3f} | {100 * sigma_vt * gmid:.3f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(bench.ROOT, "build", "tail_units"))
