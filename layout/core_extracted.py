#!/usr/bin/env python3
"""The drawn core's netlist for simulation: signoff's extraction plus the NWell capacitance it leaves out."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gdstk  # noqa: E402

import core_gds  # noqa: E402

# kit's ddnwpsub diode at the 1 V that a source-tied well sits above vss, as in the cells
AREA_FF_UM2 = 0.041
EDGE_FF_UM = 0.36


def magic_number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace("-", "n").replace(".", "_")


def placements(cell, x=0.0, y=0.0, flipped=False, found=None):
    """Absolute origin and reflection of every referenced cell, by name."""
    found = {} if found is None else found
    for reference in cell.references:
        if reference.rotation or reference.magnification != 1:
            raise SystemExit(f"core_extracted: {reference.cell.name} is rotated or scaled")
        rx, ry = reference.origin
        here = (x + rx, y - ry if flipped else y + ry, flipped ^ reference.x_reflection)
        found.setdefault(reference.cell.name, []).append(here)
        placements(reference.cell, *here, found)
    return found


def wells(floor):
    """Drawn NWell polygons grouped by body net: {net: [polygon, ...]}. Each pMOS grid's ring lies
    inside one merged NWell polygon."""
    where = placements(floor.cell)
    merged = gdstk.boolean(floor.cell.get_polygons(layer=core_gds.LAYERS["NWell"], datatype=0), [], "or")
    groups = {}
    for grid in core_gds.WELL_GRIDS:
        if grid.body == "vdd" or grid.cell.name not in where:
            continue
        if len(where[grid.cell.name]) != 1:
            raise SystemExit(f"core_extracted: grid {grid.cell.name} is placed {len(where[grid.cell.name])} times")
        x, y, flipped = where[grid.cell.name][0]
        x0, y0, x1, y1 = grid.ring_box
        if flipped:
            y0, y1 = -y1, -y0
        centre = (x + (x0 + x1) / 2, y + (y0 + y1) / 2)
        holding = [polygon for polygon in merged if polygon.contain(centre)]
        if len(holding) != 1:
            raise SystemExit(f"core_extracted: grid {grid.cell.name} lies in {len(holding)} NWell polygons")
        if not any(polygon is holding[0] for polygons in groups.values() for polygon in polygons):
            groups.setdefault(grid.body, []).append(holding[0])
    return groups


def extracted_net(body, polygons, nets):
    """The extraction names a net after the schematic (x1/n becomes x1_n) or, where the schematic
    name is not unique, after one of its wells' lower left corner."""
    candidates = ["_".join("x" + part for part in body.split(".")[:-1]) + "_" + body.split(".")[-1]]
    corners = [polygon.bounding_box()[0] for polygon in polygons]
    candidates += [f"well_{magic_number(x0)}_{magic_number(y0)}" for x0, y0 in corners]
    hits = [name for name in candidates if name in nets]
    if len(hits) != 1:
        raise SystemExit(f"core_extracted: well net {body} is {hits or 'not'} in the extracted netlist "
                         f"(tried {', '.join(candidates)})")
    return hits[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", nargs="?", default="build/extracted/lagwell_core.spice")
    parser.add_argument("output", nargs="?", default="build/core_gds/lagwell_core_extracted.spice")
    args = parser.parse_args(argv)
    try:
        text = open(args.extracted).read()
    except OSError as error:
        sys.exit(f"core_extracted: {error}; run make core-extracted")
    end = re.search(r"^\.ends\s+lagwell_core\b", text, re.M | re.I)
    if not end:
        sys.exit(f"core_extracted: {args.extracted} has no lagwell_core")
    nets = set(re.findall(r"\S+", text[:end.start()]))

    floor = core_gds.core_cell()
    lines = []
    total = 0.0
    for index, (body, boxes) in enumerate(sorted(wells(floor).items())):
        area = sum(polygon.area() for polygon in boxes)
        edge = sum(polygon.perimeter() for polygon in boxes)
        farads = AREA_FF_UM2 * area + EDGE_FF_UM * edge
        total += farads
        net = extracted_net(body, boxes, nets)
        lines.append(f"Cnwell{index} {net} vss {farads:.4g}f $ {len(boxes)} wells, {area:.0f} um2, {edge:.0f} um of edge")
    if not lines:
        sys.exit("core_extracted: no source-tied wells found in the drawn core")

    header = ("* lagwell_core for simulation, written by layout/core_extracted.py: signoff's extraction of\n"
              "* build/core_gds/lagwell_core.gds, plus each source-tied NWell's junction capacitance to vss from\n"
              "* its drawn area and edge, because the kit's extraction rules carry none\n")
    body = text[:end.start()] + "* NWell to substrate, from the drawn wells\n" + "\n".join(lines) + "\n" + text[end.start():]
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(header + body)
    print(f"{args.output}: {len(lines)} well nets, {total:.0f} fF")


if __name__ == "__main__":
    main()
