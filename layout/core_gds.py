#!/usr/bin/env python3
"""Drawn pieces of the Lagwell core (lowpass and first all-pass) on IHP SG13G2, written with gdstk."""

import argparse
import math
import os
import sys

import gdstk

# Layers as named in the PDK's sg13g2.lyp and sg13g2.map (drawing datatype 0, pin datatype 2)
LAYERS = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Via1": 19,
    "Via2": 29,
    "Metal3": 30,
    "NWell": 31,
    "MIM": 36,
    "ThickGateOx": 44,
    "Via3": 49,
    "Metal4": 50,
    "Via4": 66,
    "Metal5": 67,
    "TopVia1": 125,
    "TopMetal1": 126,
    "Vmim": 129,
    "TopVia2": 133,
    "TopMetal2": 134,
}
PIN = 2
GRID = 0.005

# Rule values from the PDK's DRC deck (rule names in the comments)
CONT = 0.16                 # Cnt.a
CONT_SPACE = 0.2            # Cnt.b, and Cnt.b1 in large arrays
CONT_TO_GATE = 0.11         # Cnt.f
ACTIV_OVER_CONT = 0.07      # Cnt.c
POLY_OVER_CONT = 0.07       # Cnt.d
ENDCAP = 0.18               # Gat.c
VIA = 0.19                  # V1.a, Vn.a
VIA_SPACE = 0.29            # V1.b1, Vn.b1 (arrays), above V1.b
METAL_OVER_VIA = 0.05       # V1.c1, Vn.c1
TOPVIA1 = 0.42              # TV1.a
TOPVIA1_SPACE = 0.42        # TV1.b
TOPVIA2 = 0.9               # TV2.a
TOPVIA2_SPACE = 1.06        # TV2.b
TM1_OVER_TOPVIA1 = 0.42     # TV1.d
TM_OVER_TOPVIA2 = 0.5       # TV2.c, TV2.d
VMIM = 0.42
VMIM_SPACE = 0.84
WELL_MARGIN = 0.8           # NW.c1, NW.d1, NW.e1, NW.f1 are 0.62 inside ThickGateOx
TGO_MARGIN = 0.6            # TGO.a, TGO.c
TAP = 0.6                   # tie and ring Activ width

# Cap_cmim unit: w = l = 25.82 um for 1 pF
MIM_SIDE = 25.82
MIM_PLATE = 0.6             # Metal5 enclosure of MIM (MIM.c)
MIM_TOP_INSET = 0.31        # TopMetal1 top plate inside MIM, as the PDK's PCell draws it
MIM_VIA_EDGE = 0.73         # first Vmim from the MIM edge, as the PCell
UNIT_GAP = 4.0              # Metal5 plate to plate, room for a bottom-plate tab


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYERS[layer], datatype=datatype))


def pin(cell, layer, name, x0, y0, x1, y1):
    """Drawing, pin shape and label of one port."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, layer, x0, y0, x1, y1, datatype=PIN)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LAYERS[layer], texttype=PIN))


def cut_positions(start, stop, size, space, inset):
    """Left edges of as many cuts as fit in [start + inset, stop - inset], centred on the grid."""
    room = stop - start - 2 * inset
    count = int(math.floor((room + space) / (size + space) + 1e-9))
    if count < 1:
        raise ValueError(f"no room for a {size} um cut between {start} and {stop}")
    span = count * size + (count - 1) * space
    offset = math.floor(((stop - start - span) / 2) / GRID + 1e-9) * GRID
    return [snap(start + offset + k * (size + space)) for k in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, space, inset):
    """Fill a box with square cuts (contacts or vias)."""
    for x in cut_positions(x0, x1, size, space, inset):
        for y in cut_positions(y0, y1, size, space, inset):
            rect(cell, layer, x, y, x + size, y + size)


def contacts(cell, x0, y0, x1, y1, inset=ACTIV_OVER_CONT):
    cuts(cell, "Cont", x0, y0, x1, y1, CONT, CONT_SPACE, inset)


# Via stacks

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def via(cell, lower, x, y, width, height):
    """Vias from metal `lower` to the metal above, filling a width x height box centred on (x, y),
    with both metals drawn over the box."""
    index = METALS.index(lower)
    upper = METALS[index + 1]
    cut = VIAS[index]
    if cut == "TopVia1":
        size, space, lower_over, upper_over = TOPVIA1, TOPVIA1_SPACE, 0.1, TM1_OVER_TOPVIA1
    elif cut == "TopVia2":
        size, space, lower_over, upper_over = TOPVIA2, TOPVIA2_SPACE, TM_OVER_TOPVIA2, TM_OVER_TOPVIA2
    else:
        size, space, lower_over, upper_over = VIA, VIA_SPACE, METAL_OVER_VIA, METAL_OVER_VIA
    x0, y0, x1, y1 = x - width / 2, y - height / 2, x + width / 2, y + height / 2
    rect(cell, lower, x0, y0, x1, y1)
    rect(cell, upper, x0, y0, x1, y1)
    cuts(cell, cut, x0, y0, x1, y1, size, space, max(lower_over, upper_over))


def via_stack(cell, lower, upper, x, y, width=None, height=None):
    """A stack from metal `lower` up to metal `upper`, centred on (x, y). Each level gets the larger of
    the given box and the smallest landing its vias need."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        cut = VIAS[index]
        if cut == "TopVia2":
            least = TOPVIA2 + 2 * TM_OVER_TOPVIA2
        elif cut == "TopVia1":
            least = max(TOPVIA1 + 2 * TM1_OVER_TOPVIA1, 1.64)  # TM1.a
        else:
            least = 0.6
        box_width = max(width or 0, least)
        box_height = max(height or 0, least)
        if METALS[index + 1] == "TopMetal2":
            box_width, box_height = max(box_width, 2.0), max(box_height, 2.0)  # TM2.a
        via(cell, METALS[index], x, y, box_width, box_height)


# MOS devices

class Mos:
    """Geometry of one drawn device: gates along x, channel width along y, Activ from (0, 0)."""

    SD_END = ACTIV_OVER_CONT + CONT + CONT_TO_GATE          # 0.34
    SD_INNER = 2 * CONT_TO_GATE + CONT                      # 0.38
    BAR_LOW = ENDCAP                                        # poly bar starts at the end cap
    BAR_HIGH = ENDCAP + 0.3

    def __init__(self, kind, width, length, gates=1, inner_contacts=False, name=None):
        self.kind = kind
        self.width = width
        self.length = length
        self.gates = gates
        self.inner_contacts = inner_contacts
        self.gate_x = [snap(self.SD_END + k * (length + self.SD_INNER)) for k in range(gates)]
        self.activ_x = snap(2 * self.SD_END + gates * length + (gates - 1) * self.SD_INNER)
        self.diffusion_x = [snap(ACTIV_OVER_CONT + CONT / 2)]
        self.diffusion_x += [snap(x + length + self.SD_INNER / 2) for x in self.gate_x[:-1]]
        self.diffusion_x += [snap(self.activ_x - ACTIV_OVER_CONT - CONT / 2)]
        self.poly_low = -ENDCAP
        self.poly_high = snap(width + self.BAR_HIGH)
        self.cell = gdstk.Cell(name or f"{kind}mos_w{width:g}_l{length:g}_g{gates}")
        self._draw()

    @property
    def gate_bar(self):
        """Metal1 box over the gate contacts."""
        return self._gate_bar

    def _draw(self):
        cell, w = self.cell, self.width
        rect(cell, "Activ", 0, 0, self.activ_x, w)

        # gates and the poly bar that joins them
        for x in self.gate_x:
            rect(cell, "GatPoly", x, self.poly_low, x + self.length, w + self.BAR_LOW)
        rect(cell, "GatPoly", self.gate_x[0], w + self.BAR_LOW, self.gate_x[-1] + self.length, self.poly_high)
        bar_y0 = w + self.BAR_LOW + POLY_OVER_CONT
        bar_x0 = self.gate_x[0] + 0.2
        bar_x1 = self.gate_x[-1] + self.length - 0.2
        xs = cut_positions(bar_x0, bar_x1, CONT, 0.34, 0)
        for x in xs:
            rect(cell, "Cont", x, bar_y0, x + CONT, bar_y0 + CONT)
        self._gate_bar = (snap(xs[0] - 0.05), snap(bar_y0 - 0.05), snap(xs[-1] + CONT + 0.05),
                          snap(bar_y0 + CONT + 0.05))
        rect(cell, "Metal1", *self._gate_bar)

        # source and drain contacts
        ends = {0, len(self.diffusion_x) - 1}
        for index, x in enumerate(self.diffusion_x):
            if index in ends or self.inner_contacts:
                x0 = x - CONT / 2
                for y in cut_positions(0, w, CONT, 0.19, ACTIV_OVER_CONT):
                    rect(cell, "Cont", x0, y, x0 + CONT, y + CONT)
                rect(cell, "Metal1", x0, 0, x0 + CONT, w)


def place(parent, child, x, y, mirror_x=False):
    """Reference a child cell with its origin at (x, y); mirror_x flips it left to right."""
    if mirror_x:
        parent.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=math.pi, x_reflection=True))
    else:
        parent.add(gdstk.Reference(child, (snap(x), snap(y))))


# Wells, ties and guard rings

def tie_strip(cell, kind, x0, y0, x1, y1):
    """A contacted Activ strip with its Metal1: kind 'p' is a substrate tie (pSD), 'n' a well tie."""
    rect(cell, "Activ", x0, y0, x1, y1)
    if kind == "p":
        rect(cell, "pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    contacts(cell, x0, y0, x1, y1, inset=0.15)
    rect(cell, "Metal1", x0, y0, x1, y1)


def ring(cell, kind, x0, y0, x1, y1, width=TAP):
    """A guard ring whose outer edge is the box (x0, y0, x1, y1). Kind 'p' is a p+ substrate ring,
    'n' an n+ ring in its own NWell ring."""
    sides = [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, "Activ", sx0, sy0, sx1, sy1)
        rect(cell, "Metal1", sx0, sy0, sx1, sy1)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        contacts(cell, sx0, sy0, sx1, sy1, inset=0.22)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        contacts(cell, sx0, sy0 + 0.1, sx1, sy1 - 0.1, inset=0.22)
    if kind == "p":
        for sx0, sy0, sx1, sy1 in sides[:2]:
            rect(cell, "pSD", sx0 - 0.1, sy0 - 0.1, sx1 + 0.1, sy1 + 0.1)
        for sx0, sy0, sx1, sy1 in sides[2:]:
            rect(cell, "pSD", sx0 - 0.1, sy0, sx1 + 0.1, sy1)
    else:
        margin = WELL_MARGIN
        rect(cell, "NWell", x0 - margin, y0 - margin, x1 + margin, y0 + width + margin)
        rect(cell, "NWell", x0 - margin, y1 - width - margin, x1 + margin, y1 + margin)
        rect(cell, "NWell", x0 - margin, y0 - margin, x0 + width + margin, y1 + margin)
        rect(cell, "NWell", x1 - width - margin, y0 - margin, x1 + margin, y1 + margin)




_DEVICES = {}


def device(kind, width, length, gates=1, inner_contacts=False):
    """One cell for each device shape, shared by every piece that places it."""
    key = (kind, width, length, gates, inner_contacts)
    if key not in _DEVICES:
        name = f"{kind}mos_w{width:g}_l{length:g}_g{gates}" + ("_c" if inner_contacts else "")
        _DEVICES[key] = Mos(kind, width, length, gates, inner_contacts, name)
    return _DEVICES[key]


class Piece:
    """A cell with named port boxes, in its own coordinates."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.ports = {}

    def port(self, name, layer, x0, y0, x1, y1):
        self.ports[name] = (layer, (snap(x0), snap(y0), snap(x1), snap(y1)))

    def label(self):
        for name, (layer, box) in self.ports.items():
            pin(self.cell, layer, name, *box)
        return self

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def wire(cell, layer, x0, y0, x1, y1, width):
    """A straight wire of the given width along the centre line from (x0, y0) to (x1, y1)."""
    half = width / 2
    if y0 == y1:
        rect(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    elif x0 == x1:
        rect(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        raise ValueError("wires run along x or y")


TRUNK = 0.5                 # Metal2 trunk width
EAR = 1.2                   # Metal1 ear beyond the source end of a string
STRING_GAP = 1.5            # between the top of one string and the Activ of the next


def pmos_implant(cell, x0, y0, x1, y1):
    """pSD over pMOS Activ and gates with the margins of pSD.c and pSD.i1."""
    rect(cell, "pSD", x0 - 0.3, y0 - 0.45, x1 + 0.3, y1 + 0.3)


def unit_array(kind, pattern, series=4, rail="vss", gate="bias", drains=None, name=None):
    """Strings of `series` unit fingers (1 um x 10 um) stacked in y, one string per letter of
    `pattern` (bottom first). Strings of the same letter are in parallel, with their drains on the
    trunk of that letter; D marks a dummy string tied wholly to the rail. The rail is the sources,
    the ring and (for pMOS) the shared NWell."""
    letters = sorted(set(pattern) - {"D"})
    active = device(kind, 1.0, 10.0, series)
    dummy = device(kind, 1.0, 10.0, series, inner_contacts=True)
    w = active.width
    pitch = snap(w + active.BAR_HIGH + STRING_GAP)
    end_x = active.activ_x
    piece = Piece(name or f"lw_{kind}units_{pattern}")
    cell = piece.cell

    source_trunk = snap(-EAR + 0.5)
    gate_trunk = snap(active.gate_x[0] + 5.0)
    drain_trunk = {letter: snap(end_x + 0.7 + k * 1.0) for k, letter in enumerate(letters)}
    source_x = active.diffusion_x[0] + CONT / 2
    drain_x = active.diffusion_x[-1] - CONT / 2

    for row, letter in enumerate(pattern):
        y = row * pitch
        if letter == "D":
            place(cell, dummy.cell, 0, y)
            # every node of a dummy on the rail: strips to a bottom bar, gate bar to the ear
            for x in dummy.diffusion_x:
                rect(cell, "Metal1", x - CONT / 2, y - 0.2, x + CONT / 2, y)
            rect(cell, "Metal1", -EAR, y - 0.45, drain_x + CONT, y - 0.2)
            bar = dummy.gate_bar
            rect(cell, "Metal1", -EAR, y + bar[1], bar[2], y + bar[3])
            rect(cell, "Metal1", -EAR, y - 0.45, -EAR + 0.7, y + bar[3])
            rect(cell, "Metal1", -EAR, y, source_x, y + w)
            via(cell, "Metal1", source_trunk, y + w / 2, TRUNK, 0.5)
            continue
        place(cell, active.cell, 0, y)
        rect(cell, "Metal1", -EAR, y, source_x, y + w)
        via(cell, "Metal1", source_trunk, y + w / 2, TRUNK, 0.5)
        rect(cell, "Metal1", drain_x, y, drain_trunk[letter] + TRUNK / 2 + 0.1, y + w)
        via(cell, "Metal1", drain_trunk[letter], y + w / 2, TRUNK, 0.5)
        bar = active.gate_bar
        rect(cell, "Metal2", gate_trunk - TRUNK / 2, y + bar[1], gate_trunk + TRUNK / 2, y + bar[3])
        cuts(cell, "Via1", gate_trunk - 0.1, y + bar[1], gate_trunk + 0.1, y + bar[3], VIA, VIA_SPACE, 0)

    top = (len(pattern) - 1) * pitch + active.poly_high
    if kind == "p":
        pmos_implant(cell, 0, 0, end_x, top)

    # ring, well and thick oxide
    x0, y0 = -EAR - 1.6, -0.45 - 1.6
    x1, y1 = max(drain_trunk.values()) + TRUNK / 2 + 1.6, top + 1.6
    ring(cell, "p" if kind == "n" else "n", x0, y0, x1, y1)
    if kind == "p":
        rect(cell, "NWell", x0, y0, x1, y1)
    margin = WELL_MARGIN + 0.4 if kind == "p" else TGO_MARGIN
    rect(cell, "ThickGateOx", x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    # trunks: the source trunk lands on the ring, the others leave over it on Metal2
    wire(cell, "Metal2", source_trunk, y0 + TAP / 2, source_trunk, (len(pattern) - 1) * pitch + w / 2, TRUNK)
    via(cell, "Metal1", source_trunk, y0 + TAP / 2, TRUNK, 0.5)
    exit_y = y1 + 1.5
    first = min(row for row, letter in enumerate(pattern) if letter != "D") * pitch
    wire(cell, "Metal2", gate_trunk, first + w, gate_trunk, exit_y, TRUNK)
    piece.port(gate, "Metal2", gate_trunk - TRUNK / 2, exit_y - 0.5, gate_trunk + TRUNK / 2, exit_y)
    for letter, x in drain_trunk.items():
        low = min(row for row, item in enumerate(pattern) if item == letter) * pitch
        wire(cell, "Metal2", x, low + w / 2, x, exit_y, TRUNK)
        piece.port((drains or {}).get(letter, letter), "Metal2", x - TRUNK / 2, exit_y - 0.5, x + TRUNK / 2, exit_y)
    piece.port(rail, "Metal1", x0, y0, x0 + TAP, y0 + 2.0)
    piece.ring = (x0, y0, x1, y1)
    return piece


def pair_device(kind, width=10.0, length=10.0, fingers=1, name=None):
    """A 100 um2 signal device: `fingers` gates of width/fingers each in parallel. A pMOS gets its
    own NWell tied to its source by a tie strip at the left end, as the gm cells need."""
    finger = snap(width / fingers)
    mos = device(kind, finger, length, fingers, inner_contacts=True)
    piece = Piece(name or f"lw_{kind}pair_w{width:g}_l{length:g}_g{fingers}")
    cell = piece.cell
    place(cell, mos.cell, 0, 0)
    w, end_x = mos.width, mos.activ_x
    strips = mos.diffusion_x
    sources = strips[0::2]
    drains = strips[1::2]

    # source ears, joined on Metal2 below the device
    left = snap(strips[0] + CONT / 2)
    tap_x0 = -2.0 if kind == "p" else -EAR
    rect(cell, "Metal1", tap_x0, 0, left, w)
    if kind == "p":
        tie_strip(cell, "n", -2.0, 0, -2.0 + TAP, w)
    source_x = [snap(-EAR + 0.5)]
    if len(sources) > 1:
        right = snap(strips[-1] - CONT / 2)
        rect(cell, "Metal1", right, 0, end_x + EAR, w)
        source_x.append(snap(end_x + EAR - 0.5))
    top = snap(mos.gate_bar[3] + 1.0)
    join_y = -2.0
    for x in source_x:
        low = join_y if len(source_x) > 1 else 0.25
        wire(cell, "Metal2", x, low, x, w - 0.25, TRUNK)
        for y in cut_positions(0.5, w - 0.5, VIA, 1.0, 0):
            via(cell, "Metal1", x, y + VIA / 2, TRUNK, 0.5)
    if len(source_x) > 1:
        wire(cell, "Metal2", source_x[0], join_y, source_x[-1], join_y, TRUNK)
    wire(cell, "Metal2", source_x[0], w - 0.25, source_x[0], top - TRUNK / 2, TRUNK)
    piece.port("s", "Metal2", source_x[0] - TRUNK / 2, top - 0.5, source_x[0] + TRUNK / 2, top)

    # drain: a side ear for one finger, a strip down past the source join for two
    if fingers == 1:
        drain_x = snap(end_x + EAR - 0.5)
        rect(cell, "Metal1", snap(strips[-1] - CONT / 2), 0, end_x + EAR, w)
        wire(cell, "Metal2", drain_x, join_y + TRUNK / 2, drain_x, w - 0.25, TRUNK)
        for y in cut_positions(0.5, w - 0.5, VIA, 1.0, 0):
            via(cell, "Metal1", drain_x, y + VIA / 2, TRUNK, 0.5)
        piece.port("d", "Metal2", drain_x - TRUNK / 2, join_y, drain_x + TRUNK / 2, join_y + 0.5)
    else:
        for x in drains:
            rect(cell, "Metal1", x - CONT / 2, -4.0, x + CONT / 2, 0)
            via(cell, "Metal1", x, -3.75, TRUNK, 0.5)
        wire(cell, "Metal2", drains[0], -3.75, drains[-1], -3.75, TRUNK)
        piece.port("d", "Metal2", drains[0] - TRUNK / 2, -4.0, drains[0] + TRUNK / 2, -3.5)

    # gate: one via on the bar, a stub up
    bar = mos.gate_bar
    gate_x = snap(mos.gate_x[0] + min(length, 10.0) / 2)
    rect(cell, "Metal2", gate_x - TRUNK / 2, bar[1], gate_x + TRUNK / 2, top)
    cuts(cell, "Via1", gate_x - 0.1, bar[1], gate_x + 0.1, bar[3], VIA, VIA_SPACE, 0)
    piece.port("g", "Metal2", gate_x - TRUNK / 2, top - 0.5, gate_x + TRUNK / 2, top)

    if kind == "p":
        pmos_implant(cell, 0, 0, end_x, mos.poly_high)
        piece.well = (snap(tap_x0 - WELL_MARGIN), -WELL_MARGIN,
                      snap(max(end_x, end_x + (EAR if len(sources) > 1 else 0)) + WELL_MARGIN),
                      snap(mos.poly_high + WELL_MARGIN))
        rect(cell, "NWell", *piece.well)
    piece.extent = (tap_x0, -4.0 if fingers > 1 else join_y, end_x + EAR, top)
    return piece


def mirrored(ports, axis):
    """Port boxes of a piece placed mirrored about x = axis / 2 (origin moved to axis)."""
    return {name: (layer, (snap(axis - box[2]), box[1], snap(axis - box[0]), box[3]))
            for name, (layer, box) in ports.items()}


WELL_SPACE = 2.0            # NW.b1 is 1.8 between NWells on different nets


def pair_piece(kind, width=10.0, length=10.0, fingers=1, name=None):
    """Two matched signal devices side by side, the right one mirrored, inside a guard ring: an
    n+ ring in its own NWell (to vdd) around pMOS, a p+ ring (to vss) around nMOS."""
    half = pair_device(kind, width, length, fingers)
    piece = Piece(name or f"lw_{kind}pair")
    cell = piece.cell
    x0, y0, x1, y1 = half.extent
    if kind == "p":
        wx0, wy0, wx1, wy1 = half.well
        x0, y0, x1, y1 = min(x0, wx0), min(y0, wy0), max(x1, wx1), max(y1, wy1)
        gap = WELL_SPACE
    else:
        gap = 1.0
    # right copy: mirrored so its tie sits at the outer edge
    offset = snap(2 * x1 + gap)
    place(cell, half.cell, 0, 0)
    place(cell, half.cell, offset, 0, mirror_x=True)
    for name_, (layer, box) in half.ports.items():
        piece.port(name_ + "1", layer, *box)
    for name_, (layer, box) in mirrored(half.ports, offset).items():
        piece.port(name_ + "2", layer, *box)

    clearance = WELL_SPACE + WELL_MARGIN + TAP if kind == "p" else 1.6
    rx0, ry0 = snap(x0 - clearance), snap(y0 - clearance)
    rx1, ry1 = snap(offset - x0 + clearance), snap(y1 + clearance)
    ring(cell, "n" if kind == "p" else "p", rx0, ry0, rx1, ry1)
    margin = WELL_MARGIN + 0.4 if kind == "p" else TGO_MARGIN
    rect(cell, "ThickGateOx", rx0 - margin, ry0 - margin, rx1 + margin, ry1 + margin)
    piece.port("vdd" if kind == "p" else "vss", "Metal1", rx0, ry0, rx0 + TAP, ry0 + 2.0)
    piece.ring = (rx0, ry0, rx1, ry1)
    return piece


_MIM = {}


def mim_unit():
    """The 1 pF cap_cmim unit: MIM, Metal5 bottom plate, TopMetal1 top plate and its Vmim array,
    drawn as the PDK's PCell draws w = l = 25.82 um. Origin at the MIM corner."""
    if "unit" not in _MIM:
        cell = gdstk.Cell("lw_cmim_unit")
        rect(cell, "MIM", 0, 0, MIM_SIDE, MIM_SIDE)
        rect(cell, "Metal5", -MIM_PLATE, -MIM_PLATE, MIM_SIDE + MIM_PLATE, MIM_SIDE + MIM_PLATE)
        rect(cell, "TopMetal1", MIM_TOP_INSET, MIM_TOP_INSET, MIM_SIDE - MIM_TOP_INSET, MIM_SIDE - MIM_TOP_INSET)
        cuts(cell, "Vmim", 0, 0, MIM_SIDE, MIM_SIDE, VMIM, VMIM_SPACE, MIM_VIA_EDGE)
        _MIM["unit"] = cell
    return _MIM["unit"]


UNIT_PITCH = snap(MIM_SIDE + 2 * MIM_PLATE + UNIT_GAP)
ROW_PITCH = snap(MIM_SIDE + 2 * MIM_PLATE + 0.6)  # Mn.f between bottom plates; tabs sit in the column gaps
STRIPE = 8.0                                   # TopMetal2 stripe width
STRIPE_Y = {"P": 2.0, "N": 15.0}               # stripe bottoms inside a unit row, 5 um apart (TM2.bR)
BAR = 10.0                                     # TopMetal2 bar joining the rows' stripes
WIDE_SPACE = 5.0                               # TM2.bR


def plate_nets(letter, column, columns):
    """(bottom, top) nets of a unit: A has its bottom plate on P, B on N, a dummy both plates on
    the node of its own side of the array."""
    if letter == "A":
        return "P", "N"
    if letter == "B":
        return "N", "P"
    side = "P" if column < columns / 2 else "N"
    return side, side


def cap_array(rows, name="lw_cd", exit="low"):
    """A Cd array of 1 pF units. `rows` lists the units of each row from the bottom, A and B for the
    two halves and D for a dummy, for example ["DABABABD", "DBABABAD"]. P and N leave on TopMetal2
    bars over the dummy columns (P on the left, N on the right), below the array or above it."""
    unit = mim_unit()
    piece = Piece(name)
    cell = piece.cell
    columns = len(rows[0])
    width = columns * UNIT_PITCH - UNIT_GAP - 2 * MIM_PLATE
    # the last column's tab lies outside the array, so the right bar reaches over it
    outer = snap(width + MIM_PLATE + UNIT_GAP / 2 + 1.1)
    left_bar = (0.0, BAR)
    right_bar = (snap(outer - BAR), outer)
    for row, letters in enumerate(rows):
        y = row * ROW_PITCH
        for column, letter in enumerate(letters):
            x = column * UNIT_PITCH
            place(cell, unit, x, y)
            bottom, top = plate_nets(letter, column, columns)
            stripe = y + STRIPE_Y[top]
            rect(cell, "TopMetal1", x + 1.0, stripe, x + MIM_SIDE - 1.0, stripe + STRIPE)
            cuts(cell, "TopVia2", x + 1.0, stripe, x + MIM_SIDE - 1.0, stripe + STRIPE,
                 TOPVIA2, TOPVIA2_SPACE, TM_OVER_TOPVIA2)
            mim_tab_at(cell, x + MIM_SIDE + MIM_PLATE, y, bottom)

        # stripes: P from the left bar, N from the right bar, each stopping short of the other bar
        rect(cell, "TopMetal2", left_bar[0], y + STRIPE_Y["P"], right_bar[0] - WIDE_SPACE, y + STRIPE_Y["P"] + STRIPE)
        rect(cell, "TopMetal2", left_bar[1] + WIDE_SPACE, y + STRIPE_Y["N"], right_bar[1], y + STRIPE_Y["N"] + STRIPE)

    last = (len(rows) - 1) * ROW_PITCH
    if exit == "low":
        low, high = -MIM_PLATE - 10.0, None
    else:
        low, high = None, last + MIM_SIDE + MIM_PLATE + 10.0
    p_low = low if low is not None else STRIPE_Y["P"]
    n_low = low if low is not None else STRIPE_Y["N"]
    p_high = high or last + STRIPE_Y["P"] + STRIPE
    n_high = high or last + STRIPE_Y["N"] + STRIPE
    rect(cell, "TopMetal2", left_bar[0], p_low, left_bar[1], p_high)
    rect(cell, "TopMetal2", right_bar[0], n_low, right_bar[1], n_high)
    end = (low, low + 2.0) if low is not None else (high - 2.0, high)
    piece.port("P", "TopMetal2", left_bar[0], end[0], left_bar[1], end[1])
    piece.port("N", "TopMetal2", right_bar[0], end[0], right_bar[1], end[1])
    return piece


def mim_tab_at(cell, x, y, net):
    """A Metal5 tab from the right edge of a bottom plate at x, carried up through TopVia1, a
    TopMetal1 island and a TopVia2 to the TopMetal2 stripe of its net in the row at y."""
    shifted = STRIPE_Y[net] + y
    rect(cell, "Metal5", x, shifted + STRIPE / 2 - 1.5, x + 2.9, shifted + STRIPE / 2 + 1.5)
    centre_x = snap(x + UNIT_GAP / 2)
    centre_y = snap(shifted + STRIPE / 2)
    box = (centre_x - 1.1, centre_y - 1.1, centre_x + 1.1, centre_y + 1.1)
    rect(cell, "TopMetal1", *box)
    cuts(cell, "TopVia1", *box, TOPVIA1, TOPVIA1_SPACE, TM1_OVER_TOPVIA1)
    cuts(cell, "TopVia2", *box, TOPVIA2, TOPVIA2_SPACE, TM_OVER_TOPVIA2)


def mim_piece():
    """One unit alone, with its top plate up on TopMetal2 and its bottom plate through a tab."""
    piece = Piece("lw_cmim")
    place(piece.cell, mim_unit(), 0, 0)
    stripe = STRIPE_Y["N"]
    rect(piece.cell, "TopMetal2", 1.0, stripe, MIM_SIDE - 1.0, stripe + STRIPE)
    cuts(piece.cell, "TopVia2", 1.0, stripe, MIM_SIDE - 1.0, stripe + STRIPE, TOPVIA2, TOPVIA2_SPACE, TM_OVER_TOPVIA2)
    mim_tab_at(piece.cell, MIM_SIDE + MIM_PLATE, 0, "P")
    rect(piece.cell, "TopMetal2", MIM_SIDE + 1.0, STRIPE_Y["P"], MIM_SIDE + 6.0, STRIPE_Y["P"] + STRIPE)
    piece.port("top", "TopMetal2", 1.0, stripe, 3.0, stripe + STRIPE)
    piece.port("bottom", "TopMetal2", MIM_SIDE + 4.0, STRIPE_Y["P"], MIM_SIDE + 6.0, STRIPE_Y["P"] + STRIPE)
    return piece


def via_stack_piece():
    """Metal1 to TopMetal2 stack, the way a Cd node comes down to the devices."""
    piece = Piece("lw_viastack")
    via_stack(piece.cell, "Metal1", "TopMetal2", 0, 0)
    piece.port("a", "Metal1", -0.3, -0.3, 0.3, 0.3)
    piece.port("a_top", "TopMetal2", -1.0, -1.0, 1.0, 1.0)
    return piece


class Placed:
    """A piece referenced in a parent, with its port boxes and outline in the parent's coordinates.
    flip_y mirrors it top to bottom."""

    def __init__(self, parent, piece, x, y, flip_y=False):
        x, y = snap(x), snap(y)
        parent.add(gdstk.Reference(piece.cell, (x, y), x_reflection=flip_y))
        self.ports = {name: (layer, self._box(box, x, y, flip_y)) for name, (layer, box) in piece.ports.items()}
        self.ring = self._box(piece.ring, x, y, flip_y) if hasattr(piece, "ring") else None
        self.outline = self._box(piece.bbox(), x, y, flip_y)

    @staticmethod
    def _box(box, x, y, flip_y):
        x0, y0, x1, y1 = box
        if flip_y:
            y0, y1 = -y1, -y0
        return (snap(x0 + x), snap(y0 + y), snap(x1 + x), snap(y1 + y))

    def centre(self, name):
        layer, (x0, y0, x1, y1) = self.ports[name]
        return snap((x0 + x1) / 2), snap((y0 + y1) / 2)


TRACK = 0.5                 # Metal3 track width
TRACK_PITCH = 1.5


class Channel:
    """Horizontal Metal3 tracks between two rows of pieces; ports on Metal2 reach them by
    vertical Metal2 wires and a Via2."""

    def __init__(self, cell, bottom, nets):
        self.cell = cell
        self.y = {net: snap(bottom + 2.0 + k * TRACK_PITCH) for k, net in enumerate(nets)}
        self.top = snap(bottom + 2.0 + (len(nets) - 1) * TRACK_PITCH + 2.0)
        self.span = {}

    def drop(self, net, x, y):
        """A Metal2 wire from a port at (x, y) to the net's track."""
        track = self.y[net]
        wire(self.cell, "Metal2", x, y, x, track, TRUNK)
        via(self.cell, "Metal2", x, track, 0.6, 0.6)
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            wire(self.cell, "Metal3", low, self.y[net], high, self.y[net], TRACK)


def test_cell(name="lw_test"):
    """A tiny gm stage built from the pieces, for LVS: a 4 x 4 PU tail (four strings of four unit
    fingers) under dummies, a 10 um x 10 um pMOS pair in wells tied to their source, NU sinks as
    two interleaved 2 x 4 arrays (ABBA with dummies), and a Cd of one unit per half with a dummy
    at each edge."""
    piece = Piece(name)
    cell = piece.cell
    tail = unit_array("p", "DAAAAD", rail="vdd", gate="pbias", drains={"A": "src"}, name=name + "_tail")
    pair = pair_piece("p", 10.0, 10.0, 1, name=name + "_pair")
    sinks = unit_array("n", "DABBAD", rail="vss", gate="nbias", drains={"A": "outp", "B": "outn"},
                       name=name + "_sinks")
    cd = cap_array(["DABD"], name=name + "_cd", exit="high")
    left = 20.0

    # Cd at the bottom, its bars carried up to Metal4
    cd_placed = Placed(cell, cd, 0, 0)
    stacks = {}
    for net, port in (("outp", "P"), ("outn", "N")):
        x, y = cd_placed.centre(port)
        via_stack(cell, "Metal4", "TopMetal2", x, y)
        stacks[net] = (x, y)

    # sinks, then channel 2, the pair, channel 1 and the tail (flipped so its ports face down)
    sinks_y = cd_placed.outline[3] + 6.0 - sinks.ring[1]
    sinks_placed = Placed(cell, sinks, left - sinks.ring[0], sinks_y)
    lower = Channel(cell, sinks_placed.outline[3], ["nbias", "outp", "outn"])
    pair_y = lower.top + 2.0 - pair.ring[1]
    pair_placed = Placed(cell, pair, left - pair.ring[0], pair_y)
    upper = Channel(cell, pair_placed.outline[3], ["inn", "inp", "src", "pbias"])
    tail_y = upper.top + 2.0 + tail.ring[3]
    tail_placed = Placed(cell, tail, left - tail.ring[0], tail_y, flip_y=True)

    # channel 1: tail drain to both pair sources, gates out to the left
    for port, net in (("src", "src"), ("pbias", "pbias")):
        x, y = tail_placed.centre(port)
        upper.drop(net, x, tail_placed.ports[port][1][3])
    for port, net in (("s1", "src"), ("s2", "src"), ("g1", "inp"), ("g2", "inn")):
        x, y = pair_placed.centre(port)
        upper.drop(net, x, pair_placed.ports[port][1][1])

    # channel 2: pair drains to the sink trunks and down to Cd
    for port, net in (("d1", "outn"), ("d2", "outp")):
        x, y = pair_placed.centre(port)
        lower.drop(net, x, pair_placed.ports[port][1][3])
    for port in ("outp", "outn", "nbias"):
        x, y = sinks_placed.centre(port)
        lower.drop(port, x, sinks_placed.ports[port][1][1])
    for net, (x, y) in stacks.items():
        track = lower.y[net]
        wire(cell, "Metal4", x, y, x, track, 1.0)
        via(cell, "Metal3", x, track, 1.0, 0.6)
        lower.reach(net, x)

    # pins on the tracks' left ends
    pin_x = -6.0
    for channel, nets in ((upper, ("inp", "inn", "pbias")), (lower, ("nbias", "outp", "outn"))):
        for net in nets:
            channel.reach(net, pin_x)
            piece.port(net, "Metal3", pin_x - TRACK / 2, channel.y[net] - TRACK / 2, pin_x + 1.0, channel.y[net] + TRACK / 2)
    upper.draw()
    lower.draw()

    # vdd: the tail's ring and the pair's ring joined on Metal2 at their left sides
    x = snap(left + TAP / 2)
    top_ring, pair_ring = tail_placed.ring, pair_placed.ring
    wire(cell, "Metal2", x, pair_ring[3] - 1.0, x, top_ring[1] + 1.0, TRUNK)
    via(cell, "Metal1", x, pair_ring[3] - 1.0, TAP, 0.6)
    via(cell, "Metal1", x, top_ring[1] + 1.0, TAP, 0.6)
    piece.port("vdd", "Metal1", top_ring[0], top_ring[3] - 3.0, top_ring[0] + TAP, top_ring[3] - 1.0)
    ring_box = sinks_placed.ring
    piece.port("vss", "Metal1", ring_box[0], ring_box[1] + 1.0, ring_box[0] + TAP, ring_box[1] + 3.0)
    return piece


CUT_COVER = {
    "Cont": (("Activ", "GatPoly"), ("Metal1",)),
    "Via1": (("Metal1",), ("Metal2",)),
    "Via2": (("Metal2",), ("Metal3",)),
    "Via3": (("Metal3",), ("Metal4",)),
    "Via4": (("Metal4",), ("Metal5",)),
    "TopVia1": (("Metal5",), ("TopMetal1",)),
    "Vmim": (("MIM",), ("TopMetal1",)),
    "TopVia2": (("TopMetal1",), ("TopMetal2",)),
}


def uncovered_cuts(cell):
    """Cuts that are not wholly inside a layer below and a layer above them. The PDK's enclosure
    rules pass a cut that misses its metal altogether, so we check this ourselves."""
    flat = cell.copy(cell.name + "_flat").flatten()
    shapes = {}
    for polygon in flat.polygons:
        if polygon.datatype == 0:
            shapes.setdefault(polygon.layer, []).append(polygon)
    missing = []
    for cut, (below, above) in CUT_COVER.items():
        for group in (below, above):
            cover = [p for name in group for p in shapes.get(LAYERS[name], [])]
            left = gdstk.boolean(shapes.get(LAYERS[cut], []), cover, "not")
            missing += [(cut, p.bounding_box()) for p in left if p.area() > 1e-6]
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/core_gds")
    args = parser.parse_args(argv)
    os.makedirs(args.folder, exist_ok=True)
    pieces = [
        unit_array("n", "A", series=1, rail="vss", gate="g", drains={"A": "d"}, name="lw_nunit"),
        unit_array("p", "A", series=1, rail="vdd", gate="g", drains={"A": "d"}, name="lw_punit"),
        unit_array("n", "DABBAD", rail="vss", gate="nbias", name="lw_nunits"),
        unit_array("p", "DAAAAD", rail="vdd", gate="pbias", name="lw_punits"),
        pair_piece("p", 10.0, 10.0, 1, name="lw_ppair"),
        pair_piece("n", 20.0, 5.0, 2, name="lw_npair"),
        via_stack_piece(),
        mim_piece(),
        cap_array(["DABABABD", "DBABABAD"]),
        test_cell(),
    ]
    for piece in pieces:
        missing = uncovered_cuts(piece.cell)
        if missing:
            raise SystemExit(f"{piece.cell.name}: {len(missing)} cuts without metal, first {missing[0]}")
        print(write(piece.label().cell, args.folder))


def write(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = os.path.join(folder, cell.name + ".gds")
    library.write_gds(path)
    return path


if __name__ == "__main__":
    sys.exit(main())
