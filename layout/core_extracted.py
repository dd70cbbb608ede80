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
        if grid.body in ("vdd", "vss") or grid.cell.name not in where:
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


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def merge_fingers(text):
    """Parallel fingers of one size between the same nets, as one device of that many fingers.

    Magic gives each drawn finger its own device, 1149 in the core, which made every channel bench
    several times slower. Merged, the output stages and sinks are the schematic's multi-finger
    devices, and each mesh level's four fingers become one ng=4 device, where the schematic keeps
    four. Each merged device takes one mismatch draw over its whole gate area, which gives the
    level's current the same spread as separate draws."""
    lines = text.splitlines()
    groups = {}
    order = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "xX" or len(words) < 6 or "=" in words[5]:
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if set(values) != {"ad", "pd", "as", "ps", "w", "l", "pre_layout"}:
            raise SystemExit(f"core_extracted: device line not understood: {line}")
        key = (model, values["w"], values["l"], gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append((index, drain, source, values))

    keep = {}
    for index, key in order:
        fingers = groups[key]
        first_drain = fingers[0][1]
        sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, drain, _, values in fingers:
            same = drain == first_drain
            sums["ad"] += si(values["ad" if same else "as"])
            sums["as"] += si(values["as" if same else "ad"])
            sums["pd"] += si(values["pd" if same else "ps"])
            sums["ps"] += si(values["ps" if same else "pd"])
        _, drain, source, values = fingers[0]
        model, width, length, gate, body, _ = key
        count = len(fingers)
        name = lines[index].split()[0]
        keep[index] = (f"{name} {drain} {gate} {source} {body} {model} ad={sums['ad']:.4g} pd={sums['pd']:.4g} "
                       f"as={sums['as']:.4g} ps={sums['ps']:.4g} w={si(width) * count:.4g} l={length} "
                       f"ng={count} pre_layout={values['pre_layout']}")
    merged = {index for fingers in groups.values() for index, _, _, _ in fingers}
    out = [keep.get(index, line) for index, line in enumerate(lines) if index in keep or index not in merged]
    return "\n".join(out) + "\n", len(merged), len(keep)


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
    text, fingers, devices = merge_fingers(text)
    end = re.search(r"^\.ends\s+lagwell_core\b", text, re.M | re.I)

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
              "* build/core_gds/lagwell_core.gds, with parallel fingers merged into multi-finger devices, plus\n"
              "* each source-tied NWell's junction capacitance to vss from its drawn area and edge, because the\n"
              "* kit's extraction rules carry none\n")
    body = text[:end.start()] + "* NWell to substrate, from the drawn wells\n" + "\n".join(lines) + "\n" + text[end.start():]
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(header + body)
    print(f"{args.output}: {fingers} fingers as {devices} devices, {len(lines)} well nets, {total:.0f} fF")


if __name__ == "__main__":
    main()
