#!/usr/bin/env python3
"""Two kit rules measured on a drawn cell: N+ distance to a substrate tie (LU.b) and wide-line spacing."""

import argparse
import os
import re
import sys

import gdstk
import numpy as np

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

TIE_REACH = 20.0
SEARCH_LIMIT = 200.0
RESOLUTION = 0.01

# layer, wider than (um), run above (um), space (um)
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def layer_map(path=LYP):
    """Drawing layer numbers by name, from the kit's layer properties."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"cannot read the kit's layer map {path}: {error}")
    numbers = {}
    for name, source in re.findall(r"<name>([^<]*)\.drawing</name>\s*<source>(\d+)/0", text):
        numbers[name] = int(source)
    return numbers


def merged(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=1e-4)


def area(polygons):
    return sum(p.area() for p in polygons)


def grow(polygons, distance):
    if distance == 0 or not polygons:
        return list(polygons)
    return gdstk.offset(polygons, distance, join="round", tolerance=0.005, precision=1e-4)


def shapes_by_layer(path, cell_name, numbers, needed):
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")
    cells = {cell.name: cell for cell in library.cells}
    if cell_name is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
        top = tops[0]
    elif cell_name in cells:
        top = cells[cell_name]
    else:
        raise RuleError(f"{path} has no cell {cell_name}")
    layers = {}
    for name in needed:
        if name not in numbers:
            raise RuleError(f"layer {name} is not in the kit's layer map")
        layers[name] = top.get_polygons(layer=numbers[name], datatype=0)
    return top.name, layers


def tie_reach(layers):
    """Farthest point of an N+ area outside a well from the nearest substrate tie."""
    wells = merged(layers["NWell"])
    active = merged(layers["Activ"])
    if not active:
        raise RuleError("no Activ shapes: a drawn core has devices, so the layer was not read")
    p_implant = merged(layers["pSD"])
    outside = gdstk.boolean(active, wells, "not", precision=1e-4)
    n_plus = gdstk.boolean(outside, p_implant, "not", precision=1e-4)
    ties = gdstk.boolean(outside, p_implant, "and", precision=1e-4)
    figures = {"n_plus_um2": area(n_plus), "n_plus_pieces": len(n_plus), "ties": len(ties)}
    if not n_plus:
        figures["reach_um"] = 0.0
        return figures
    if not ties:
        figures["reach_um"] = float("inf")
        return figures

    def uncovered(distance):
        return area(gdstk.boolean(n_plus, grow(ties, distance), "not", precision=1e-4)) > 1e-6

    if uncovered(SEARCH_LIMIT):
        figures["reach_um"] = float("inf")
        return figures
    low, high = 0.0, SEARCH_LIMIT
    if not uncovered(TIE_REACH):
        high = TIE_REACH
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if uncovered(middle):
            low = middle
        else:
            high = middle
    figures["reach_um"] = high
    return figures


def edges(polygon):
    points = polygon.points
    return points, np.roll(points, -1, axis=0)


def point_segment_distance(points, starts, ends):
    """Least distance from each point to each segment, as a matrix."""
    direction = ends - starts
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    relative = points[:, None, :] - starts[None, :, :]
    t = np.clip((relative * direction[None, :, :]).sum(axis=2) / length2[None, :], 0.0, 1.0)
    nearest = starts[None, :, :] + t[:, :, None] * direction[None, :, :]
    return np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2))


def polygon_distance(first, second):
    """Least distance between two polygons that do not overlap."""
    a_points, a_ends = edges(first)
    b_points, b_ends = edges(second)
    return min(point_segment_distance(a_points, b_points, b_ends).min(),
               point_segment_distance(b_points, a_points, a_ends).min())


def near(box_a, box_b, reach):
    (ax0, ay0), (ax1, ay1) = box_a
    (bx0, by0), (bx1, by1) = box_b
    return ax0 - reach < bx1 and bx0 - reach < ax1 and ay0 - reach < by1 and by0 - reach < ay1


def wide_spacing(polygons, width, run, space):
    """Wide parts (wider than width), the least space from them to another shape, and the places where a
    neighbour closer than space faces them over more than run."""
    shapes = merged(polygons)
    boxes = [shape.bounding_box() for shape in shapes]
    wide_count = 0
    least = float("inf")
    violations = []
    for index, shape in enumerate(shapes):
        shrunk = gdstk.offset([shape], -(width + RESOLUTION) / 2, join="miter", precision=1e-4)
        wide = gdstk.offset(shrunk, (width + RESOLUTION) / 2, join="miter", precision=1e-4) if shrunk else []
        if not wide:
            continue
        wide_count += len(wide)
        halo = grow(wide, space - RESOLUTION / 2)
        for part in wide:
            part_box = part.bounding_box()
            for other, other_box in enumerate(boxes):
                if other == index or not near(part_box, other_box, max(space, 1.0) + 1.0):
                    continue
                least = min(least, polygon_distance(part, shapes[other]))
        for other, other_box in enumerate(boxes):
            if other == index or not near(shape.bounding_box(), other_box, space + 1.0):
                continue
            for overlap in gdstk.boolean(halo, [shapes[other]], "and", precision=1e-4):
                (x0, y0), (x1, y1) = overlap.bounding_box()
                if max(x1 - x0, y1 - y0) > run:
                    violations.append(((x0 + x1) / 2, (y0 + y1) / 2))
    return {"shapes": len(shapes), "wide": wide_count, "least_um": least, "violations": violations}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the file's only top cell)")
    args = parser.parse_args(argv)
    needed = ["Activ", "pSD", "NWell"] + sorted({rule[0] for rule in WIDE_RULES})
    failed = False
    try:
        numbers = layer_map()
        name, layers = shapes_by_layer(args.gds, args.cell, numbers, needed)
        print(f"cell {name} in {args.gds}")

        reach = tie_reach(layers)
        ok = reach["reach_um"] <= TIE_REACH
        failed |= not ok
        print(f"LU.b: N+ outside wells {reach['n_plus_um2']:.1f} um2 in {reach['n_plus_pieces']} pieces, "
              f"{reach['ties']} substrate ties, farthest N+ point {reach['reach_um']:.2f} um from a tie "
              f"(limit {TIE_REACH:g} um): {'pass' if ok else 'FAIL'}")

        for layer, width, run, space in WIDE_RULES:
            result = wide_spacing(layers[layer], width, run, space)
            ok = not result["violations"]
            failed |= not ok
            least = "no neighbour" if result["least_um"] == float("inf") else f"{result['least_um']:.3f} um"
            print(f"{layer} wider than {width:g} um, run above {run:g} um, space {space:g} um: "
                  f"{result['shapes']} shapes, {result['wide']} wide parts, least space beside them {least}, "
                  f"{len(result['violations'])} violations: {'pass' if ok else 'FAIL'}")
            for x, y in result["violations"][:10]:
                print(f"  near ({x:.2f}, {y:.2f})")
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    print("kit rules: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
