#!/usr/bin/env python3
"""Two kit rules measured on a drawn cell: N+ distance to a vss substrate tie (LU.b) and wide-line spacing."""

import argparse
import math
import os
import re
import sys

import klayout.db as db

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

TIE_REACH = 20.0
SEARCH_LIMIT = 200.0
RESOLUTION = 0.01
CIRCLE_POINTS = 64
SUPPLY = "vss"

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

# conductors from a tie's contacts up to TopMetal2, each touching the next
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LABEL_PURPOSES = ["drawing", "label", "pin", "text"]


class RuleError(Exception):
    pass


def layer_map(path=LYP):
    """(layer, datatype) by layer name and purpose, from the kit's layer properties."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"cannot read the kit's layer map {path}: {error}")
    numbers = {}
    for name, purpose, layer, datatype in re.findall(
            r"<name>([^<.]*)\.([a-z]+)</name>\s*<source>(\d+)/(\d+)", text):
        numbers[name, purpose] = (int(layer), int(datatype))
    return numbers


def load(path, cell_name):
    """The layout with its top cell flattened, so that nets and spaces cross cell borders."""
    if not os.path.isfile(path):
        raise RuleError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if cell_name is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
        top = layout.cell(tops[0])
    elif layout.has_cell(cell_name):
        top = layout.cell(cell_name)
    else:
        raise RuleError(f"{path} has no cell {cell_name}")
    top.flatten(-1, True)
    return layout, top


def layer_index(layout, numbers, name, purpose="drawing"):
    if (name, purpose) not in numbers:
        raise RuleError(f"layer {name}.{purpose} is not in the kit's layer map")
    return layout.layer(*numbers[name, purpose])


def drawn(layout, top, numbers, name):
    return db.Region(top.begin_shapes_rec(layer_index(layout, numbers, name))).merged()


def um(layout, value):
    return round(value / layout.dbu)


# LU.b

def supply_ties(layout, top, numbers):
    """p+ outside the wells, and the part of it that is contacted and joined to vss through the stack."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = netlist.make_layer(layer_index(layout, numbers, "Activ"), "Activ")
    p_implant = netlist.make_layer(layer_index(layout, numbers, "pSD"), "pSD")
    wells = netlist.make_layer(layer_index(layout, numbers, "NWell"), "NWell")
    ties = (activ & p_implant) - wells
    netlist.register(ties, "tie")

    conductors = {"tie": ties}
    for name in STACK:
        conductors[name] = netlist.make_layer(layer_index(layout, numbers, name), name)
    names = list(conductors)
    for lower, upper in zip(names, names[1:]):
        netlist.connect(conductors[lower])
        netlist.connect(conductors[lower], conductors[upper])
    netlist.connect(conductors[names[-1]])

    # a label on any purpose of a metal names the metal under it
    for name in METALS:
        for purpose in LABEL_PURPOSES:
            if (name, purpose) in numbers:
                texts = netlist.make_text_layer(layout.layer(*numbers[name, purpose]), f"{name}.{purpose}")
                netlist.connect(conductors[name], texts)

    netlist.extract_netlist()
    circuit = netlist.netlist().circuit_by_name(top.name)
    nets = circuit.each_net() if circuit else []
    supply = [net for net in nets if SUPPLY in (net.name or "").lower().split(",")]
    if not supply:
        raise RuleError(f"no net carries a {SUPPLY} label, so no substrate tie can be told")
    joined = db.Region()
    for net in supply:
        joined.insert(netlist.shapes_of_net(net, ties, True))
    p_plus = db.Region()
    p_plus.insert(ties)
    p_plus.merge()
    return p_plus, p_plus.interacting(joined)


def circle(layout, radius):
    """A polygon inscribed in a circle, so that growing by it never covers a point farther than radius."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS) / layout.dbu),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS) / layout.dbu))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_reach(layout, top, numbers):
    """Farthest point of an N+ area outside a well from the nearest vss substrate tie."""
    activ = drawn(layout, top, numbers, "Activ")
    if activ.is_empty():
        raise RuleError("no Activ shapes: a drawn core has devices, so the layer was not read")
    wells = drawn(layout, top, numbers, "NWell")
    p_implant = drawn(layout, top, numbers, "pSD")
    n_plus = (activ - wells - p_implant).merged()
    p_plus, ties = supply_ties(layout, top, numbers)
    floating = p_plus.not_interacting(ties)
    figures = {"n_plus_um2": n_plus.area() * layout.dbu ** 2, "n_plus_pieces": n_plus.count(),
               "ties": ties.count(), "floating": [box_centre(layout, p.bbox()) for p in floating.each()]}
    if n_plus.is_empty():
        figures["reach_um"] = 0.0
        return figures
    if ties.is_empty():
        figures["reach_um"] = float("inf")
        return figures

    def uncovered(distance):
        return not (n_plus - ties.minkowski_sum(circle(layout, distance))).is_empty()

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


# wide-line spacing

def box_centre(layout, box):
    return (box.center().x * layout.dbu, box.center().y * layout.dbu)


def facing(metal, wide_edges, layout, space, run):
    """Edge pairs where a metal edge faces the edge of a wide part closer than space over more than run.
    We compare edges of the merged layer, so a notch within one polygon counts like a gap between two.
    A separation check between the metal region and its own wide part, as the kit's deck writes M1.e,
    passed a U of two 1 um arms 0.2 um apart in KLayout 0.30.12."""
    return metal.edges().separation_check(wide_edges, um(layout, space), False, db.Metrics.Projection,
                                          None, um(layout, run) + 1, None)


def wide_spacing(layout, metal, width, run, space):
    """Wide parts (wider than width), the least space beside them over more than run, and the places
    where it is below space."""
    half = um(layout, width) // 2
    wide = metal.sized(-half).sized(half).merged()
    wide_edges = wide.edges() & metal.edges()
    places = facing(metal, wide_edges, layout, space, run).polygons().merged()
    nearby = facing(metal, wide_edges, layout, space + 1.0, run)
    least = min((pair.distance() * layout.dbu for pair in nearby.each()), default=float("inf"))
    return {"shapes": metal.count(), "wide": wide.count(), "least_um": least,
            "violations": [box_centre(layout, place.bbox()) for place in places.each()]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the file's only top cell)")
    args = parser.parse_args(argv)
    failed = False
    try:
        numbers = layer_map()
        for name in ["Activ", "pSD", "NWell"] + STACK + [rule[0] for rule in WIDE_RULES]:
            if (name, "drawing") not in numbers:
                raise RuleError(f"layer {name} is not in the kit's layer map")
        layout, top = load(args.gds, args.cell)
        print(f"cell {top.name} in {args.gds}")

        reach = tie_reach(layout, top, numbers)
        ok = reach["reach_um"] <= TIE_REACH
        failed |= not ok
        print(f"LU.b: N+ outside wells {reach['n_plus_um2']:.1f} um2 in {reach['n_plus_pieces']} pieces, "
              f"{reach['ties']} contacted substrate ties on {SUPPLY}, {len(reach['floating'])} p+ pieces "
              f"outside wells not joined to {SUPPLY}, farthest N+ point {reach['reach_um']:.2f} um from a tie "
              f"(limit {TIE_REACH:g} um): {'pass' if ok else 'FAIL'}")
        for x, y in reach["floating"][:10]:
            print(f"  p+ not joined to {SUPPLY} at ({x:.2f}, {y:.2f})")

        for layer, width, run, space in WIDE_RULES:
            metal = drawn(layout, top, numbers, layer)
            result = wide_spacing(layout, metal, width, run, space)
            ok = not result["violations"]
            failed |= not ok
            least = "none" if result["least_um"] == float("inf") else f"{result['least_um']:.3f} um"
            print(f"{layer} wider than {width:g} um, run above {run:g} um, space {space:g} um: "
                  f"{result['shapes']} shapes, {result['wide']} wide parts, least space beside them "
                  f"within {space + 1.0:g} um {least}, {len(result['violations'])} violations: "
                  f"{'pass' if ok else 'FAIL'}")
            for x, y in result["violations"][:10]:
                print(f"  near ({x:.2f}, {y:.2f})")
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    print("kit rules: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
