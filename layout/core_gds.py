#!/usr/bin/env python3
"""Layout of the Lagwell core (lowpass and first all-pass) on IHP SG13G2, drawn with gdstk."""

import argparse
import datetime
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


def wire(cell, layer, x0, y0, x1, y1, width):
    """A straight wire of the given width along the centre line from (x0, y0) to (x1, y1)."""
    half = width / 2
    if y0 == y1:
        rect(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    elif x0 == x1:
        rect(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        raise ValueError("wires run along x or y")




def pmos_implant(cell, x0, y0, x1, y1):
    """pSD over pMOS Activ and gates with the margins of pSD.c and pSD.i1."""
    rect(cell, "pSD", x0 - 0.3, y0 - 0.45, x1 + 0.3, y1 + 0.45)
_MIM = {}


def mim_unit():
    """The 1 pF cap_cmim unit: MIM, Metal5 bottom plate, TopMetal1 top plate and its Vmim array,
    drawn as the PDK's PCell draws w = l = 25.82 um. Origin at the MIM corner."""
    if "unit" not in _MIM:
        cell = gdstk.Cell("cmim_unit")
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


def cap_array(rows, name="cd", exit="low"):
    """A Cd array of 1 pF units. `rows` lists the units of each row from the bottom, A and B for the
    two halves and D for a dummy, for example ["DABABABD", "DBABABAD"]. P and N leave on TopMetal2
    bars over the dummy columns (P on the left, N on the right): both below the array (exit "low"),
    both above it ("high"), or P above and N below ("split")."""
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
    low, high = -MIM_PLATE - 10.0, last + MIM_SIDE + MIM_PLATE + 10.0
    for port, bar, up in (("P", left_bar, exit in ("high", "split")), ("N", right_bar, exit == "high")):
        stripe = STRIPE_Y[port]
        if up:
            rect(cell, "TopMetal2", bar[0], stripe, bar[1], high)
            piece.port(port, "TopMetal2", bar[0], high - 2.0, bar[1], high)
        else:
            rect(cell, "TopMetal2", bar[0], low, bar[1], last + stripe + STRIPE)
            piece.port(port, "TopMetal2", bar[0], low, bar[1], low + 2.0)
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



# Device grids

ROW_GAP = 1.48              # Activ to Activ beyond the finger width, room for the gate bar
FLIP_GAP = 1.0              # extra room below a flipped top dummy, whose gate bar faces down
STRAP = 0.5                 # Metal2 strap and trunk width
STRAP_PITCH = 1.5
GATE_CLEAR = 3.0            # first gate trunk left of a block's Activ
BLOCK_GAP = 2.0
RING_GAP = 0.8              # bounding box of the devices to the inner edge of a guard ring
EXIT = 1.0                  # straps end this far above the ring
TIE_ROWS = 6


class Block:
    """Rows of one device shape (finger width, length, gates a row) stacked in y. Each row is
    (gate net, [net of each diffusion column, left to right]). With dummies, a row tied wholly to
    the grid's body is added below and above."""

    def __init__(self, width, length, gates, rows, dummies=False):
        for gate, nets in rows:
            if len(nets) != gates + 1:
                raise ValueError(f"{gates} gates need {gates + 1} diffusion nets, got {nets}")
        self.width, self.length, self.gates = width, length, gates
        self.rows, self.dummies = rows, dummies

        # body ties across the block at most TIE_ROWS rows apart, for the latch-up rules LU.a and
        # LU.b, placed symmetrically so that interleaved arrays keep their common centroid
        count = -(-len(rows) // TIE_ROWS) - 1
        ties = {round(len(rows) * k / (count + 1)) for k in range(1, count + 1)}
        self.layout = []
        for k, row in enumerate(rows):
            if k in ties:
                self.layout.append(None)
            self.layout.append(row)


def offsets(count):
    steps = [0] + [sign * k for k in range(1, 6) for sign in (-1, 1)]
    if count > len(steps):
        raise ValueError(f"{count} nets on one diffusion column")
    return [STRAP_PITCH * k for k in steps[:count]]


# pMOS grids, each one NWell on its body net, for the well capacitance that extraction leaves out
WELL_GRIDS = []


class Grid:
    """Blocks of devices side by side in one guard ring: a p+ ring to the body (vss) around nMOS,
    or an n+ ring and NWell on the body net around pMOS. Every diffusion column carries a Metal2
    strap for each net it holds, and every gate net a Metal2 trunk, all leaving at the top edge.
    `ports` lists (net, x, y) of their ends."""

    def __init__(self, name, kind, body, blocks):
        self.name, self.kind, self.body = name, kind, body
        self.cell = gdstk.Cell(name)
        self.ports = []
        self.straps = {}
        x = 0.0
        for block in blocks:
            gate_nets = list(dict.fromkeys(gate for gate, _ in block.rows))
            x = snap(x + GATE_CLEAR + self._spread(block) + STRAP_PITCH * (len(gate_nets) - 1) + STRAP / 2 + 1.0)
            x = self._block(block, x, gate_nets) + BLOCK_GAP
        self._ring()

    @staticmethod
    def _spread(block):
        """How far the straps of the first diffusion column reach left of it."""
        count = len(dict.fromkeys(nets[0] for _, nets in block.rows))
        return -min(offsets(count))

    def _reach(self, net, x, y):
        key = (net, snap(x))
        self.straps[key] = min(self.straps.get(key, y), y)

    def _block(self, block, left, gate_nets):
        """Draw one block with its Activ starting at x = left; return its right edge."""
        kind, cell = self.kind, self.cell
        active = device(kind, block.width, block.length, block.gates, inner_contacts=True)
        w, bar = active.width, active.gate_bar
        columns = [snap(left + x) for x in active.diffusion_x]
        column_nets = [list(dict.fromkeys(nets[c] for _, nets in block.rows)) for c in range(len(columns))]
        strap_x = [{net: snap(columns[c] + off) for net, off in zip(column_nets[c], offsets(len(column_nets[c])))}
                   for c in range(len(columns))]
        gate_x = {net: snap(left - GATE_CLEAR - self._spread(block) - STRAP_PITCH * k) for k, net in enumerate(gate_nets)}
        pitch = snap(w + ROW_GAP)

        widest = max([left + active.activ_x] + [x for column in strap_x for x in column.values()])
        tie_x = snap(widest + STRAP_PITCH)
        y = 0.0
        segment = y
        if block.dummies:
            self._dummy(active, left, y, flipped=False)
            y = snap(y + pitch)
        for row in block.layout:
            if row is None:
                if kind == "p":
                    pmos_implant(cell, left, segment, left + active.activ_x, y - pitch + w)
                tie_strip(cell, "n" if kind == "p" else "p", left, y, left + active.activ_x, y + TAP)
                rect(cell, "Metal1", left, y, tie_x + 0.25, y + TAP)
                via(cell, "Metal1", tie_x, y + TAP / 2, 0.5, 0.5)
                self._reach(self.body, tie_x, y + TAP / 2)
                y = snap(y + TAP + 1.0)
                segment = y
                continue
            gate, nets = row
            place(cell, active.cell, left, y)
            middle = snap(y + w / 2)
            for c, net in enumerate(nets):
                x = strap_x[c][net]
                rect(cell, "Metal1", min(x - 0.25, columns[c] - CONT / 2), middle - 0.2,
                     max(x + 0.25, columns[c] + CONT / 2), middle + 0.2)
                via(cell, "Metal1", x, middle, 0.5, 0.5)
                self._reach(net, x, middle)
            gx = gate_x[gate]
            bar_middle = snap(y + (bar[1] + bar[3]) / 2)
            rect(cell, "Metal1", gx - 0.25, y + bar[1], left + bar[2], y + bar[3])
            via(cell, "Metal1", gx, bar_middle, 0.5, 0.5)
            self._reach(gate, gx, bar_middle)
            y = snap(y + pitch)
        top = y - pitch + w
        if block.dummies:
            y = snap(y + FLIP_GAP)
            self._dummy(active, left, y, flipped=True)
            top = y + w
        if kind == "p":
            pmos_implant(self.cell, left, segment, left + active.activ_x, top)
        return snap((tie_x if None in block.layout else widest) + STRAP / 2)

    def _dummy(self, active, left, y, flipped):
        """A row with every node on the body: its stubs joined by a Metal1 bar on the side away
        from its gate bar, the gate bar joined to the first stub, and a strip out to the ring."""
        cell, w, bar = self.cell, active.width, active.gate_bar
        first = left + active.diffusion_x[0]
        last = left + active.diffusion_x[-1]
        if flipped:
            cell.add(gdstk.Reference(active.cell, (snap(left), snap(y + w)), x_reflection=True))
            join = (y + w + 0.2, y + w + 0.45)
            gate_bar = (y + w - bar[3], y + w - bar[1])
            stub = (y + w, join[1])
            tie = (first - CONT / 2, y + w - bar[3], first + CONT / 2, y)
        else:
            place(cell, active.cell, left, y)
            join = (y - 0.45, y - 0.2)
            gate_bar = (y + bar[1], y + bar[3])
            stub = (join[0], y)
            tie = (first - CONT / 2, y + w, first + CONT / 2, y + bar[3])
        for x in active.diffusion_x:
            rect(cell, "Metal1", left + x - CONT / 2, stub[0], left + x + CONT / 2, stub[1])
        rect(cell, "Metal1", first - CONT / 2, join[0], last + CONT / 2, join[1])
        rect(cell, "Metal1", first - CONT / 2, gate_bar[0], left + bar[2], gate_bar[1])
        rect(cell, "Metal1", *tie)
        self.dummy_strips = getattr(self, "dummy_strips", [])
        self.dummy_strips.append((snap((first + last) / 2), join, flipped))

    def _ring(self):
        cell = self.cell
        (x0, y0), (x1, y1) = cell.bounding_box()
        x0, y0 = snap(x0 - RING_GAP - TAP), snap(y0 - RING_GAP - TAP)
        x1, y1 = snap(x1 + RING_GAP + TAP), snap(y1 + RING_GAP + TAP)
        ring(cell, "p" if self.kind == "n" else "n", x0, y0, x1, y1)
        if self.kind == "p":
            rect(cell, "NWell", x0, y0, x1, y1)
        margin = WELL_MARGIN + 0.4 if self.kind == "p" else TGO_MARGIN
        rect(cell, "ThickGateOx", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        self.ring_box = (x0, y0, x1, y1)
        if self.kind == "p":
            WELL_GRIDS.append(self)

        for x, join, flipped in getattr(self, "dummy_strips", []):
            if flipped:
                rect(cell, "Metal1", x - 0.3, join[0], x + 0.3, y1 - TAP / 2)
            else:
                rect(cell, "Metal1", x - 0.3, y0 + TAP / 2, x + 0.3, join[1])

        exit_y = snap(y1 + EXIT)
        body_x = snap(x0 + TAP / 2)
        via(cell, "Metal1", body_x, snap(y0 + TAP / 2), 0.5, 0.5)
        self._reach(self.body, body_x, snap(y0 + TAP / 2))
        for (net, x), low in sorted(self.straps.items(), key=lambda item: item[0][1]):
            wire(cell, "Metal2", x, low, x, exit_y - STRAP / 2, STRAP)
            self.ports.append((net, x, exit_y))
        self.outline = (x0 - 1.0, y0 - 1.0, x1 + 1.0, exit_y)


def mesh_block(letters, levels, dummies=True):
    """Unit arrays of `levels` strings of `levels` series 1 um x 10 um fingers, the strings of each
    array joined at their level nodes. `letters` maps a letter to (gate, source, drain, level
    prefix); strings are interleaved in the order ABCD DCBA ABCD DCBA and so on, so every array has
    the same centroid."""
    if levels % 2:
        raise ValueError(f"{levels} strings do not pair up in the interleave")
    order = list(letters)
    pattern = (order + order[::-1]) * (levels // 2)
    rows = []
    for letter in pattern:
        gate, source, drain, prefix = letters[letter]
        rows.append((gate, [source] + [f"{prefix}.r{k}" for k in range(1, levels)] + [drain]))
    return Block(UNIT_W, UNIT_L, levels, rows, dummies=dummies)


def sink_mesh(letters):
    return mesh_block(letters, NU_LEVELS)


def tail_mesh(*cells):
    """One PU tail array a side for each gm cell, lettered in order (A, B for the first cell's
    srcp and srcn sides, C, D for the next) so the cells share one centroid."""
    sides = [(cell, side) for cell in cells for side in "pn"]
    return mesh_block({chr(ord("A") + k): ("pbias", "vdd", f"{cell}.src{side}", f"{cell}.tail{side}")
                       for k, (cell, side) in enumerate(sides)}, PU_LEVELS)


def finger_block(devices, width, length, fingers_per_row, dummies=False):
    """Multi-finger devices as rows of fingers with alternating source and drain. `devices`
    lists (gate, source, drain, fingers); devices with the same row count are interleaved by row
    in the order AB BA AB, so they share a centroid."""
    groups = []
    for gate, source, drain, fingers in devices:
        if fingers % fingers_per_row:
            raise ValueError(f"{fingers} fingers do not fill rows of {fingers_per_row}")
        nets = [source if c % 2 == 0 else drain for c in range(fingers_per_row + 1)]
        groups.append([(gate, nets)] * (fingers // fingers_per_row))
    rows = []
    if len({len(group) for group in groups}) == 1:
        order = list(range(len(groups)))
        for k in range(len(groups[0])):
            rows += [groups[g][k] for g in (order if k % 2 == 0 else order[::-1])]
    else:
        for group in groups:
            rows += group
    return Block(width, length, fingers_per_row, rows, dummies=dummies)


def output_tails(stages):
    """The output stages' tails, each side a stack of levels from vdd to its source, in one
    interleaved block. A lower level's source columns carry the stage's source and its drain
    columns the tail node above, so no diffusion column holds more than seven nets."""
    fingers, levels = GM_OUTPUT["tail"], GM_OUTPUT["tail_levels"]
    devices = []
    for stage in stages:
        for side in "pn":
            nodes = ["vdd"] + [f"{stage}.tail{side}{k}" for k in range(1, levels)] + [f"{stage}.src{side}"]
            for upper, lower in zip(nodes, nodes[1:]):
                devices.append(("pbias", upper, lower, fingers) if upper == "vdd" else ("pbias", lower, upper, fingers))
    return finger_block(devices, UNIT_W, UNIT_L, OUTPUT_TAIL_ROW)


def cap_piece(name, rows, p_net, n_net):
    """A Cd array whose P and N bars come down to Metal2 at their upper ends."""
    piece = cap_array(rows, name=name, exit="high")
    ports = []
    for port, net in (("P", p_net), ("N", n_net)):
        layer, (x0, y0, x1, y1) = piece.ports[port]
        x, y = snap((x0 + x1) / 2), snap(y1 - 1.0)
        via_stack(piece.cell, "Metal2", "TopMetal2", x, y)
        ports.append((net, x, snap(y + 0.3)))
    piece.ports = ports
    (x0, y0), (x1, y1) = piece.cell.bounding_box()
    piece.outline = (x0, y0, x1, y1)
    piece.name = name
    return piece


# Assembly

TRACK_PITCH = 1.5
PIECE_GAP = 1.6             # with the 1 um outline margins, NW.b1 between wells of different nets
SPINE_CLEAR = 4.0


class Floor:
    """Rows of pieces from the bottom up, each row followed by a channel of Metal3 tracks that
    its ports reach on Metal2. Nets met in more than one channel run on Metal4 spines at the left
    end of their drops, and the cell's ports are labelled on their spine or track."""

    def __init__(self, name, ports):
        self.cell = gdstk.Cell(name)
        self.top_ports = ports
        self.rows = []
        self.overlays = []

    def row(self, pieces, gap=PIECE_GAP):
        self.rows.append((pieces, gap))

    def overlay(self, array, x, y, p_net, n_net):
        """A Cd array drawn over the rows, its bars joined on TopMetal2 to the spines of its nets."""
        self.overlays.append((array, x, y, p_net, n_net))

    def build(self):
        cell = self.cell

        # pieces left to right; ports in x and in height above their row's bottom
        rows = []
        for pieces, gap in self.rows:
            x, height, placed, ports = 0.0, 0.0, [], []
            for piece in pieces:
                ox0, oy0, ox1, oy1 = piece.outline
                placed.append((piece, snap(x - ox0), snap(-oy0)))
                ports += [(net, snap(px + x - ox0), snap(py - oy0)) for net, px, py in piece.ports]
                x = snap(x + ox1 - ox0 + gap)
                height = max(height, oy1 - oy0)
            rows.append((placed, ports, height))

        # a net with one strap in all (a level node of a unit mesh) needs no channel
        count = {}
        for _, ports, _ in rows:
            for net, _, _ in ports:
                count[net] = count.get(net, 0) + 1
        rows = [(placed, [port for port in ports if count[port[0]] > 1 or port[0] in self.top_ports], height)
                for placed, ports, height in rows]
        self._check_drops(ports for _, ports, _ in rows)

        # spines: nets met in more than one channel or joined to a Cd array, at the left end of their drops
        channels_of, leftmost = {}, {}
        for k, (_, ports, _) in enumerate(rows):
            for net, x, _ in ports:
                channels_of.setdefault(net, set()).add(k)
                leftmost[net] = min(leftmost.get(net, x), x)
        plates = {net for *_, p_net, n_net in self.overlays for net in (p_net, n_net)}
        spined = [net for net in channels_of if len(channels_of[net]) > 1 or net in plates]
        spine_x, last = {}, -1e9
        for net in sorted(spined, key=lambda n: leftmost[n]):
            last = spine_x[net] = snap(max(leftmost[net], last + TRACK_PITCH))

        # rows and their channels from the bottom up; nets share a track where their spans leave room
        reach = {}
        y = 0.0
        for placed, ports, height in rows:
            for piece, dx, dy in placed:
                cell.add(gdstk.Reference(piece.cell, (dx, snap(dy + y))))
            spans = {}
            for net, x, _ in ports:
                low, high = spans.get(net, (x, x))
                if net in spine_x:
                    low, high = min(low, spine_x[net]), max(high, spine_x[net])
                spans[net] = (min(low, x), max(high, x))
            ends, track = [], {}
            for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
                index = next((k for k, end in enumerate(ends) if end + TRACK_PITCH < low), len(ends))
                if index == len(ends):
                    ends.append(high)
                ends[index] = high
                track[net] = index
            bottom = snap(y + height + 1.0)
            track_y = {net: snap(bottom + 1.5 + index * TRACK_PITCH) for net, index in track.items()}
            for net, x, port_y in ports:
                wire(cell, "Metal2", x, snap(port_y + y), x, track_y[net], STRAP)
                via(cell, "Metal2", x, track_y[net], 0.6, 0.6)
            for net, (low, high) in spans.items():
                wire(cell, "Metal3", low, track_y[net], high, track_y[net], 0.6)
                if net in spine_x:
                    via(cell, "Metal3", spine_x[net], track_y[net], 0.6, 0.6)
                    reach.setdefault(net, []).append(track_y[net])
                elif net in self.top_ports:
                    pin(cell, "Metal3", net, low - 0.3, track_y[net] - 0.3, low + 0.3, track_y[net] + 0.3)
            y = snap(bottom + 1.5 + len(ends) * TRACK_PITCH + 2.0)

        for array, x, y_array, p_net, n_net in self.overlays:
            cell.add(gdstk.Reference(array.cell, (snap(x), snap(y_array))))
            for port, net in (("P", p_net), ("N", n_net)):
                layer, (x0, y0, x1, y1) = array.ports[port]
                strap_y = snap(y_array + (y0 + y1) / 2)
                rect(cell, "TopMetal2", min(spine_x[net] - 1.0, x + x0), strap_y - 1.0,
                     max(spine_x[net] + 1.0, x + x1), strap_y + 1.0)
                via_stack(cell, "Metal4", "TopMetal2", spine_x[net], strap_y)
                reach[net].append(strap_y)

        for net, x in spine_x.items():
            ys = reach[net]
            wire(cell, "Metal4", x, min(ys), x, max(ys), 0.6)
            if net in self.top_ports:
                pin(cell, "Metal4", net, x - 0.3, max(ys) - 2.0, x + 0.3, max(ys))
        return self

    @staticmethod
    def _check_drops(channels):
        """Drops of one channel must not touch, since each is a separate net until its track."""
        for ports in channels:
            drops = sorted((x, net) for net, x, _ in ports)
            for (xa, na), (xb, nb) in zip(drops, drops[1:]):
                if na != nb and xb - xa < STRAP + 0.5 - 1e-6:
                    raise SystemExit(f"drops of {na} and {nb} too close at x = {xa}, {xb}")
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



# Device sizes, as in the cells (width, length, fingers); a size change is an edit here

UNIT_W, UNIT_L = 1.0, 10.0                  # PU and NU fingers (pL10_W1_J100p, nL10_W1_J300p, pL10_W1_J1n)
PU_LEVELS = 8                               # levels and strings of a PU tail mesh (pL10_W1_J100p)
NU_LEVELS = 4                               # levels and strings of an NU sink mesh (nL10_W1_J300p)
GM = {
    "pair": (10.0, 10.0, 1),                # pL10_J100p
    "degeneration": (2.5, 3.95, 1),         # pL5_J100p
}
GM_FEEDBACK = {
    "pair": (10.0, 10.0, 1),                # pL10_J100p
    "degeneration": (2.5, 3.95, 1),         # pL5_J100p
    "mesh": 3,                              # levels and strings of each degeneration half
}
GM_OUTPUT = {
    "tail": 84,                             # fingers of each tail level (pL10_W1_J300p)
    "tail_levels": 2,                       # tail levels in series a side
    "pair": (20.0, 5.0, 2),                 # pL5_J1n
    "degeneration": (10.0, 4.0, 1),         # pL5_J1n
}
CMFB = {
    "tail": 2,                              # PU fingers (pL10_W1_J1n)
    "sense": (5.0, 10.0, 1),                # pL10_J100p
    "diode": 2,                             # NU fingers (nL10_W1_J1n)
}
CMFB_OUTPUT = {
    "tail": 3,                              # PU fingers (pL10_W1_J1n)
    "sense": (2.0, 10.0, 1),                # pL10_J1n
    "diode": 3,                             # NU fingers (nL10_W1_J1n)
}
OUTPUT_SINK = 120                           # NU fingers a side in the all-pass output sinks (nL10_W1_J1n)
OUTPUT_TAIL_ROW = 21                        # fingers a row in the output stages' tails
OUTPUT_CONTROL = 6                          # NU fingers a side on the output loop's diode (nL10_W1_J1n)
CD_ROWS = ["DABABABD", "DBABABAD"]          # 1 pF units of one Cd, two 6 pF halves


def pair_nets(fingers, source, drain):
    return [source if c % 2 == 0 else drain for c in range(fingers + 1)]


def halves(width, fingers):
    """Finger width and finger count of each half of a device split in two."""
    if fingers % 2 == 0:
        return width / fingers, fingers // 2
    return width / fingers / 2, fingers


def degeneration_block(sizes, gate, source, mid, levels_prefix):
    """One degeneration half. A mesh of n levels is drawn as n strings of n fingers on shared
    diffusion, so each diffusion column is one level node, strapped across the strings."""
    deg_w, deg_l, deg_fingers = sizes["degeneration"]
    levels = sizes.get("mesh", 1)
    if levels == 1:
        return Block(deg_w / deg_fingers, deg_l, deg_fingers, [(gate, pair_nets(deg_fingers, source, mid))])
    nets = [source] + [f"{levels_prefix}{k}" for k in range(1, levels)] + [mid]
    return Block(deg_w, deg_l, levels, [(gate, nets)] * levels)


def gm_sides(name, sizes, inp, inn, outp, outn):
    """The wells of a gm cell (lagwell_gm, lagwell_gm_feedback or lagwell_gm_output), two a side on
    its source, in the order p n n p so that the input pair shares a centroid. Each well holds half
    of its side's input device and one degeneration half."""
    finger, fingers = halves(sizes["pair"][0], sizes["pair"][2])
    pair_l = sizes["pair"][1]
    mid = name + ".mid"
    sides = {}
    for side, own, other, drain in (("p", inp, inn, outn), ("n", inn, inp, outp)):
        source = f"{name}.src{side}"
        for half, gate in (("a", own), ("b", other)):
            pair = Block(finger, pair_l, fingers, [(own, pair_nets(fingers, source, drain))])
            level = f"{name}.d{side}" + ("x" if half == "b" else "")
            degeneration = degeneration_block(sizes, gate, source, mid, level)
            sides[side + half] = Grid(f"{name.replace('.', '_')}_{side}{half}", "p", source, [pair, degeneration])
    return [sides["pa"], sides["na"], sides["nb"], sides["pb"]]


def cmfb_sides(name, sizes, outp, outn, vcm, control):
    """Sense and reference devices of a CMFB amplifier, one well a side on its tail, each device
    split in two and stacked sense, reference, reference, sense."""
    sense_w, sense_l, fingers = sizes["sense"]
    finger, count = halves(sense_w, fingers)
    grids = []
    for side, sensed in (("p", outp), ("n", outn)):
        tail = f"{name}.tail{side}"
        sense = (sensed, pair_nets(count, tail, "vss"))
        reference = (vcm, pair_nets(count, tail, control))
        block = Block(finger, sense_l, count, [sense, reference, reference, sense])
        grids.append(Grid(f"{name.replace('.', '_')}_{side}", "p", tail, [block]))
    return grids


def lowpass(prefix, inp, inn, outp, outn):
    """Rows of the lowpass section (lagwell_lp) from the bottom: Cd, the sinks and the CMFB
    diode, the tails, then the wells of both gm cells and the CMFB."""
    gm1, gm2, cmfb = prefix + ".gm1", prefix + ".gm2", prefix + ".cmfb"
    control = prefix + ".cmctl"
    cd = cap_piece(prefix + "_cd", CD_ROWS, outp, outn)

    sinks = sink_mesh({
        "A": ("nbias", "vss", outp, prefix + ".sinkp"),
        "B": ("nbias", "vss", outn, prefix + ".sinkn"),
        "C": (control, "vss", outp, prefix + ".ctlp"),
        "D": (control, "vss", outn, prefix + ".ctln"),
    })
    diode = Block(UNIT_W, UNIT_L, CMFB["diode"], [(control, pair_nets(CMFB["diode"], "vss", control))])
    nmos = Grid(prefix + "_sinks", "n", "vss", [sinks, diode])

    tails = tail_mesh(gm1, gm2)
    cmfb_tails = Block(UNIT_W, UNIT_L, CMFB["tail"],
                       [("pbias", pair_nets(CMFB["tail"], "vdd", cmfb + ".tailp")),
                        ("pbias", pair_nets(CMFB["tail"], "vdd", cmfb + ".tailn"))])
    pmos = Grid(prefix + "_tails", "p", "vdd", [tails, cmfb_tails])

    wells = [gm_sides(gm1, GM, inp, inn, outp, outn),
             gm_sides(gm2, GM_FEEDBACK, outn, outp, outp, outn),
             cmfb_sides(cmfb, CMFB, outp, outn, "vcm", control)]
    return {"caps": [cd], "nmos": [nmos], "pmos": [pmos], "wells": wells}


def allpass(prefix, inp, inn, outp, outn):
    """Pieces of the all-pass section (lagwell_ap): the core as in the lowpass with gm1 as two
    cells and two dummy gm cells, then the output stage of three like stages and its CMFB."""
    gm1a, gm1b, gm2 = prefix + ".gm1a", prefix + ".gm1b", prefix + ".gm2"
    dummya, dummyb = prefix + ".dummya", prefix + ".dummyb"
    gm3, gm4, gm5 = prefix + ".gm3", prefix + ".gm4", prefix + ".gm5"
    cmfb, output_cmfb = prefix + ".cmfb", prefix + ".ocmfb"
    corep, coren = prefix + ".corep", prefix + ".coren"
    control, output_control = prefix + ".cmctl", prefix + ".octl"
    cd = cap_piece(prefix + "_cd", CD_ROWS, corep, coren)

    # core sinks, output sinks and both loops' diodes
    sinks = sink_mesh({
        "A": ("nbias", "vss", corep, prefix + ".sinkp1"),
        "B": ("nbias", "vss", coren, prefix + ".sinkn1"),
        "C": ("nbias", "vss", corep, prefix + ".sinkp2"),
        "D": ("nbias", "vss", coren, prefix + ".sinkn2"),
        "E": (control, "vss", corep, prefix + ".ctlp"),
        "F": (control, "vss", coren, prefix + ".ctln"),
    })
    diodes = Block(UNIT_W, UNIT_L, 1, [(control, ["vss", control])] * CMFB["diode"]
                   + [(output_control, ["vss", output_control])] * CMFB_OUTPUT["diode"])
    core_sinks = Grid(prefix + "_sinks", "n", "vss", [sinks, diodes])
    per_row = OUTPUT_SINK // 10
    output_sinks = finger_block([("nbias", "vss", outp, OUTPUT_SINK), ("nbias", "vss", outn, OUTPUT_SINK)],
                                UNIT_W, UNIT_L, per_row)
    output_controls = finger_block([(output_control, "vss", outp, OUTPUT_CONTROL),
                                    (output_control, "vss", outn, OUTPUT_CONTROL)],
                                   UNIT_W, UNIT_L, OUTPUT_CONTROL)
    stage_sinks = Grid(prefix + "_osinks", "n", "vss", [output_sinks, output_controls])

    # core tails: gm1a, gm1b and gm2 in one common centroid, the dummies beside it
    tails = tail_mesh(gm1a, gm2, gm1b)
    dummy_tails = tail_mesh(dummya, dummyb)
    loop_tails = Block(UNIT_W, UNIT_L, 1,
                       [("pbias", ["vdd", cmfb + ".tailp"])] * CMFB["tail"]
                       + [("pbias", ["vdd", cmfb + ".tailn"])] * CMFB["tail"]
                       + [("pbias", ["vdd", output_cmfb + ".tailp"])] * CMFB_OUTPUT["tail"]
                       + [("pbias", ["vdd", output_cmfb + ".tailn"])] * CMFB_OUTPUT["tail"])
    core_tails = Grid(prefix + "_tails", "p", "vdd", [tails, dummy_tails, loop_tails])
    stage_tails = Grid(prefix + "_otails", "p", "vdd", [output_tails((gm3, gm5, gm4))])

    wells = [gm_sides(gm1a, GM, inp, inn, corep, coren),
             gm_sides(gm1b, GM, inp, inn, corep, coren),
             gm_sides(gm2, GM_FEEDBACK, coren, corep, corep, coren),
             cmfb_sides(cmfb, CMFB, corep, coren, "vcm", control),
             gm_sides(dummya, GM, corep, coren, "vss", "vss"),
             gm_sides(dummyb, GM, corep, coren, "vss", "vss")]
    stage_wells = [gm_sides(gm3, GM_OUTPUT, corep, coren, outp, outn),
                   gm_sides(gm5, GM_OUTPUT, inn, inp, outp, outn),
                   gm_sides(gm4, GM_OUTPUT, outn, outp, outp, outn),
                   cmfb_sides(output_cmfb, CMFB_OUTPUT, outp, outn, "vcm", output_control)]
    return {"caps": [cd], "nmos": [core_sinks], "pmos": [core_tails], "wells": wells,
            "stage": [[stage_sinks], [stage_tails]] + stage_wells}


def cluster_width(cluster):
    return sum(piece.outline[2] - piece.outline[0] + PIECE_GAP for piece in cluster)


def fill_rows(floor, clusters, width):
    """Clusters of pieces left to right in rows no wider than `width`. A cluster is never split,
    so the wells of one gm cell keep their common centroid. The last row is returned unbuilt, as
    [pieces, width used], for pack_rows to fill."""
    row, used = [], 0.0
    for cluster in clusters:
        size = cluster_width(cluster)
        if row and used + size > width:
            floor.row(row)
            row, used = [], 0.0
        row += cluster
        used += size
    return [row, used]


def pack_rows(floor, clusters, width, first=None):
    """Clusters whose order does not matter, widest first, each into the first row with room,
    starting with the row `first` that fill_rows left open."""
    rows = [first] if first and first[0] else []
    for cluster in sorted(clusters, key=cluster_width, reverse=True):
        size = cluster_width(cluster)
        row = next((row for row in rows if row[1] + size <= width), None)
        if row is None:
            row = [[], 0.0]
            rows.append(row)
        row[0].extend(cluster)
        row[1] += size
    for pieces, _ in rows:
        floor.row(pieces)


def lowpass_cell():
    floor = Floor("lagwell_lp", ["vdd", "vss", "inp", "inn", "outp", "outn", "pbias", "nbias", "vcm"])
    parts = lowpass("lp", "inp", "inn", "outp", "outn")
    for row in (parts["caps"], parts["nmos"], parts["pmos"], sum(parts["wells"], [])):
        floor.row(row)
    return floor.build()


CAP_Y = 10.0                # both Cd arrays over the lowest rows, which use no metal above Metal4
CAP_GAP = 10.0


def core_cell():
    """The core at the row width, from 300 um up, that gives the smallest area."""
    lp = lowpass("lp", "inp", "inn", "l0p", "l0n")
    ap = allpass("ap1", "l0p", "l0n", "l1p", "l1n")
    # the tall tail grids first, under the Cd arrays, then the output stage's sinks beside the
    # other sinks and its wells next to them to keep the wide-band output nodes short, then the
    # integrating nodes' wells packed into as few rows as the width allows
    stage_sinks, stage_tails = ap["stage"][:2]
    clusters = [ap["pmos"], stage_tails, lp["pmos"], stage_sinks, lp["nmos"], ap["nmos"]] + ap["stage"][2:]
    wells = ap["wells"] + lp["wells"]
    arrays = [cap_array(CD_ROWS, "lp_cd", exit="split"), cap_array(CD_ROWS, "ap1_cd", exit="split")]
    (x0, y0), (x1, y1) = arrays[0].cell.bounding_box()
    step = snap(y1 - y0 + CAP_GAP)
    best = None
    for width in range(300, 640, 2):
        floor = Floor("lagwell_core", ["vdd", "vss", "inp", "inn", "l0p", "l0n", "l1p", "l1n", "pbias", "nbias", "vcm"])
        pack_rows(floor, wells, width, fill_rows(floor, clusters, width))
        floor.overlay(arrays[0], 10.0 - x0, CAP_Y - y0, "l0p", "l0n")
        floor.overlay(arrays[1], 10.0 - x0, CAP_Y - y0 + step, "ap1.corep", "ap1.coren")
        floor.build()
        (bx0, by0), (bx1, by1) = floor.cell.bounding_box()
        area = (bx1 - bx0) * (by1 - by0)
        if best is None or area < best[0]:
            best = (area, floor)
    return best[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/core_gds")
    parser.add_argument("--cell", default="lagwell_core", choices=["lagwell_lp", "lagwell_core"])
    args = parser.parse_args(argv)
    os.makedirs(args.folder, exist_ok=True)
    floor = lowpass_cell() if args.cell == "lagwell_lp" else core_cell()
    missing = uncovered_cuts(floor.cell)
    if missing:
        raise SystemExit(f"{floor.cell.name}: {len(missing)} cuts without metal, first {missing[0]}")
    print(write(floor.cell, args.folder))


def write(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = os.path.join(folder, cell.name + ".gds")
    # fixed timestamp, so the same script gives the same file and sign-off reports' hashes hold
    library.write_gds(path, timestamp=datetime.datetime.fromtimestamp(0, datetime.timezone.utc))
    return path


if __name__ == "__main__":
    sys.exit(main())
