#!/usr/bin/env python3
"""The drawn core's schematic for LVS: cells/lagwell_core.sp and its subcells without their estimated loads."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lagwell.bench import project_cells  # noqa: E402

TOP = "lagwell_core"


def used(body, cells):
    names = []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            if model in cells:
                names.append(model)
    return names


def drawn(cell, cells, order):
    for child in used(cells[cell], cells):
        if child not in order:
            drawn(child, cells, order)
    if cell not in order:
        order.append(cell)


def strip(body, renames):
    """Drop the ideal capacitors (wire, well and plate estimates; the Cd units are cap_cmim instances)
    and give the subcells the core's own names."""
    lines = []
    for line in body.splitlines():
        if line[:1] in "cC":
            continue
        for old, new in renames.items():
            line = re.sub(rf"\b{old}\b", new, line)
        lines.append(line)
    return "\n".join(lines).strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/core_gds/lagwell_core.sp")
    args = parser.parse_args(argv)
    cells = project_cells()
    if TOP not in cells:
        sys.exit(f"core_netlist: cells/ has no {TOP}")
    order = []
    drawn(TOP, cells, order)
    renames = {cell: cell.replace("lagwell_", TOP + "_", 1) for cell in order if cell != TOP}
    blocks = [strip(cells[cell], renames) for cell in order]
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("* lagwell_core for LVS, written by layout/core_netlist.py from cells/: the estimated wire,\n"
                     "* well and plate capacitors are left out, and the subcells carry the core's own names\n\n")
        handle.write("\n\n".join(blocks) + "\n")
    print(args.output)


if __name__ == "__main__":
    main()
