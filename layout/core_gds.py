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
    # two nets on a column (the p and n drains of interleaved rows) sit two pitches apart, to halve
    # their coupling
    if count == 2:
        return [-STRAP_PITCH, STRAP_PITCH]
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


# Assembly

TRACK_PITCH = 1.2
TRACK = 0.6                 # Metal3 tracks and Metal4 spines, as wide as their via landings
PIECE_GAP = 1.6             # with the 1 um outline margins, NW.b1 between wells of different nets
TRACK_ABOVE_ROW = 2.5       # lowest track above the straps' ends
STRAP_WIDTH = 2.0           # TopMetal2 straps from the Cd bars to their spines (TM2.a)
SHIELD_SPACE = 0.6          # wide Metal4 to other Metal4
SHIELD_STRIP = 22.0         # Slt.c: no Metal4 plate wider than 30 um without slits


class Floor:
    """The core as the floorplan table draws it. Every port of a row drops on Metal2 to its net's
    Metal3 track in the channel above the row, the tracks of a net meet on its Metal4 spines, and
    the Cd arrays' bars come down to their spines through TopMetal2 straps. Nothing is placed here
    that the table does not give; the checks only refuse a table whose parts collide or float."""

    def __init__(self, name, ports, pieces):
        self.cell = gdstk.Cell(name)
        self.top_ports = ports
        self.pieces = {piece.cell.name: piece for piece in pieces}
        self.boxes = {}
        self.overlaid = set()

    def build(self, rows, spines, tracks, caps, shields):
        cell = self.cell
        channel_ports = self._place(rows)
        spine_x = {}
        for x, net in spines:
            spine_x.setdefault(net, []).append(x)
        track_of = self._tracks(tracks)
        joined = set()

        # drops from the ports to the lowest track of their net that passes over them
        for channel, ports in channel_ports.items():
            self._check_drops(ports)
            for net, x, y in ports:
                under = [track_y for track_y, low, high in track_of.get((channel, net), []) if low <= x <= high]
                if not under:
                    raise SystemExit(f"{net} has a port in row {channel} at x = {x} but no track over it")
                track_y = min(under)
                if track_y < y + TRACK_ABOVE_ROW - 1e-6:
                    raise SystemExit(f"track of {net} in channel {channel} lies below its port")
                wire(cell, "Metal2", x, y, x, track_y, STRAP)
                via(cell, "Metal2", x, track_y, TRACK, TRACK)
                joined.add((channel, net, track_y))

        # tracks, with a Via3 onto every spine of their net that they cross
        reach = {}
        for (channel, net), spans in track_of.items():
            for y, low, high in spans:
                wire(cell, "Metal3", low, y, high, y, TRACK)
                crossed = [x for x in spine_x.get(net, []) if low <= x <= high]
                for x in crossed:
                    via(cell, "Metal3", x, y, TRACK, TRACK)
                    reach.setdefault((net, x), []).append(y)
                if not crossed and (channel, net, y) not in joined:
                    raise SystemExit(f"track of {net} at y = {y} meets no port and no spine")
                if net not in spine_x and net in self.top_ports:
                    pin(cell, "Metal3", net, low - 0.3, y - 0.3, low + 0.3, y + 0.3)

        # Cd arrays: each bar rises to its net's strap, and each strap runs from the spine over its own
        # bar. The lower strap runs on towards the other bar and stops short of it, so the two straps
        # of an array have nearly one length.
        for name, x, y, p_net, n_net, p_strap, n_strap in caps:
            array = self.pieces[name]
            self.overlaid.add(name)
            cell.add(gdstk.Reference(array.cell, (snap(x), snap(y))))
            bars, straps = {}, {}
            for port, net, strap_y in (("P", p_net, p_strap), ("N", n_net, n_strap)):
                _, (x0, y0, x1, y1) = array.ports[port]
                bars[net] = (snap(x + x0), snap(x + x1))
                rect(cell, "TopMetal2", x + x0, y + y1, x + x1, strap_y + STRAP_WIDTH / 2)
                # the strap lands on the net's first spine in the table
                if not spine_x.get(net):
                    raise SystemExit(f"Cd strap of {net} has no spine")
                spine = spine_x[net][0]
                straps[net] = [strap_y, min(spine - STRAP_WIDTH / 2, bars[net][0]),
                               max(spine + STRAP_WIDTH / 2, bars[net][1])]
                via_stack(cell, "Metal4", "TopMetal2", spine, strap_y)
                reach.setdefault((net, spine), []).append(strap_y)
            lower, upper = sorted((p_net, n_net), key=lambda net: straps[net][0])
            if straps[upper][0] - straps[lower][0] < STRAP_WIDTH + 1.64 - 1e-6:
                raise SystemExit(f"straps of {name} too close")
            span, other = straps[lower], bars[upper]
            if other[0] >= span[2] + WIDE_SPACE:
                span[2] = other[0] - WIDE_SPACE
            elif other[1] <= span[1] - WIDE_SPACE:
                span[1] = other[1] + WIDE_SPACE
            else:
                raise SystemExit(f"bar of {upper} lies under the strap of {lower}")
            for net, (strap_y, low, high) in straps.items():
                rect(cell, "TopMetal2", low, strap_y - STRAP_WIDTH / 2, high, strap_y + STRAP_WIDTH / 2)

        # spines
        for net, xs in spine_x.items():
            for x in xs:
                ys = reach.get((net, x))
                if not ys:
                    raise SystemExit(f"spine of {net} at x = {x} meets no track")
                wire(cell, "Metal4", x, min(ys), x, max(ys), TRACK)
                self._clear_of_pieces("spine of " + net, x - TRACK / 2, min(ys) - TRACK / 2, x + TRACK / 2,
                                      max(ys) + TRACK / 2)
            if net in self.top_ports:
                x = xs[0]
                ys = reach[(net, x)]
                pin(cell, "Metal4", net, x - 0.3, max(ys) - 2.0, x + 0.3, max(ys))

        # vss shields, tied to the vss tracks they cover
        vss_tracks = [span for (_, net), spans in track_of.items() if net == "vss" for span in spans]
        vss_spines = spine_x.get("vss", [])
        for x0, y0, x1, y1 in shields:
            for (net, x), ys in reach.items():
                if net != "vss" and x0 - SHIELD_SPACE < x < x1 + SHIELD_SPACE and \
                        min(ys) - TRACK / 2 - SHIELD_SPACE < y1 and max(ys) + TRACK / 2 + SHIELD_SPACE > y0:
                    raise SystemExit(f"spine of {net} runs into a shield")
            ties = self._shield(x0, y0, x1, y1, vss_tracks, vss_spines)
            if not ties:
                raise SystemExit(f"shield at {x0}, {y0} meets no vss track")

        missing = set(self.pieces) - set(self.boxes) - self.overlaid
        if missing:
            raise SystemExit(f"pieces left out of the floorplan: {', '.join(sorted(missing))}")
        return self

    def _shield(self, x0, y0, x1, y1, vss_tracks, vss_spines):
        """Metal4 strips over the box, narrower than the widest plate the kit allows without slits, with
        a Metal3 strip under each gap so the cover has no hole. Each strip is tied to the vss tracks it
        covers; returns the number of ties."""
        cell = self.cell
        count = math.ceil((x1 - x0 + SHIELD_SPACE) / (SHIELD_STRIP + SHIELD_SPACE))
        width = snap((x1 - x0 - (count - 1) * SHIELD_SPACE) / count)
        # a gap under a vss spine would leave a notch, so such a gap moves to the nearest free place
        edges = [x0]
        for k in range(1, count):
            start = snap(x0 + k * (width + SHIELD_SPACE) - SHIELD_SPACE)
            for _, step in sorted(((abs(step), step) for step in range(-20, 21))):
                gap = snap(start + 0.5 * step)
                if not any(gap - 1.5 < spine < gap + SHIELD_SPACE + 1.5 for spine in vss_spines):
                    break
            else:
                raise SystemExit(f"no room for a shield gap near x = {start}")
            edges.append(gap)
        ties = 0
        for k in range(count):
            left = snap(edges[k] + (SHIELD_SPACE if k else 0))
            right = snap(x1) if k == count - 1 else edges[k + 1]
            rect(cell, "Metal4", left, y0, right, y1)
            for y, low, high in vss_tracks:
                if y0 + TRACK / 2 <= y <= y1 - TRACK / 2 and low < right and high > left:
                    for x in cut_positions(max(low, left), min(high, right), VIA, VIA_SPACE, METAL_OVER_VIA + 0.3):
                        if all(abs(x + VIA / 2 - spine) > TRACK for spine in vss_spines):
                            rect(cell, "Via3", x, y - VIA / 2, x + VIA, y + VIA / 2)
                    ties += 1
            if k:
                # the Metal3 cover under the gap, kept below the channel's tracks
                gap = left - SHIELD_SPACE
                top = self._row_top_below(y1)
                rect(cell, "Metal3", gap - 0.6, y0, left + 0.6, top)
                for y in (y0 + 0.5, top - 0.5):
                    rect(cell, "Via3", gap - 0.45, y - VIA / 2, gap - 0.45 + VIA, y + VIA / 2)
                    rect(cell, "Via3", left + 0.26, y - VIA / 2, left + 0.26 + VIA, y + VIA / 2)
        return ties

    def _row_top_below(self, y):
        """The highest piece top under y."""
        return max(box[3] for box in self.boxes.values() if box[3] <= y)

    def _place(self, rows):
        """Place the rows' pieces; return the ports of each row in core coordinates."""
        channel_ports = {}
        for channel, y, entries in rows:
            ports = channel_ports.setdefault(channel, [])
            right = None
            for name, x in entries:
                if name not in self.pieces or name in self.boxes:
                    raise SystemExit(f"{name} is unknown or placed twice")
                piece = self.pieces[name]
                ox0, oy0, ox1, oy1 = piece.outline
                if right is not None and x < right + PIECE_GAP - 1e-6:
                    raise SystemExit(f"{name} at x = {x} overlaps its left neighbour, which ends at {right}")
                self._clear_of_pieces(name, x, y, x + ox1 - ox0, y + oy1 - oy0)
                self.cell.add(gdstk.Reference(piece.cell, (snap(x - ox0), snap(y - oy0))))
                self.boxes[name] = (x, y, snap(x + ox1 - ox0), snap(y + oy1 - oy0))
                right = self.boxes[name][2]
                ports += [(net, snap(x - ox0 + px), snap(y - oy0 + py)) for net, px, py in piece.ports]

        # a net with one strap in all (a level node of a unit mesh) needs no track
        count = {}
        for ports in channel_ports.values():
            for net, _, _ in ports:
                count[net] = count.get(net, 0) + 1
        return {channel: [port for port in ports if count[port[0]] > 1 or port[0] in self.top_ports]
                for channel, ports in channel_ports.items()}

    def _clear_of_pieces(self, what, x0, y0, x1, y1):
        for name, (bx0, by0, bx1, by1) in self.boxes.items():
            if x0 < bx1 and x1 > bx0 and y0 < by1 and y1 > by0 and name != what:
                raise SystemExit(f"{what} overlaps {name}")

    def _tracks(self, tracks):
        """{(channel, net): [(y, x0, x1), ...]} from the table, refusing tracks that touch each other
        or a piece."""
        found = {}
        for channel, y, net, low, high in tracks:
            if high < low:
                raise SystemExit(f"track of {net} at y = {y} runs backwards")
            found.setdefault((channel, net), []).append((y, low, high))
        entries = sorted((y, low, high, net) for (_, net), spans in found.items() for y, low, high in spans)
        for index, (y, low, high, net) in enumerate(entries):
            self._clear_of_pieces(f"track of {net}", low, y - TRACK / 2, high, y + TRACK / 2)
            for oy, olow, ohigh, other in entries[index + 1:]:
                if oy - y >= TRACK_PITCH - 1e-6:
                    break
                if oy != y or olow < high + TRACK_PITCH - 1e-6:
                    raise SystemExit(f"tracks of {net} and {other} collide at y = {y}")
        return found

    @staticmethod
    def _check_drops(ports):
        """Drops of one channel must not touch, since each is a separate net until its track."""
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


def dummy_well(name, sizes):
    """A copy of one well of a gm cell with every node on vss, for the ends of a cell's row of
    wells. Its nets are drawn apart, as in the cell's own wells, so that its devices, straps and
    trunks lie exactly where theirs do, and join at their vss track."""
    finger, fingers = halves(sizes["pair"][0], sizes["pair"][2])
    gate, source, drain = name + ".gate", name + ".src", name + ".drain"
    pair = Block(finger, sizes["pair"][1], fingers, [(gate, pair_nets(fingers, source, drain))])
    degeneration = degeneration_block(sizes, gate, source, name + ".mid", name + ".d")
    grid = Grid(name.replace(".", "_"), "p", source, [pair, degeneration])
    grid.body = "vss"
    grid.ports = [("vss", x, y) for _, x, y in grid.ports]
    return grid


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
    """Pieces of the lowpass section (lagwell_lp): its Cd, the sinks with the CMFB diode, the
    tails, and the wells of both gm cells and the CMFB."""
    gm1, gm2, cmfb = prefix + ".gm1", prefix + ".gm2", prefix + ".cmfb"
    control = prefix + ".cmctl"
    cd = cap_array(CD_ROWS, prefix + "_cd", exit="high")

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

    wells = (gm_sides(gm1, GM, inp, inn, outp, outn)
             + gm_sides(gm2, GM_FEEDBACK, outn, outp, outp, outn)
             + [dummy_well(gm2 + "_dl", GM_FEEDBACK), dummy_well(gm2 + "_dr", GM_FEEDBACK)]
             + cmfb_sides(cmfb, CMFB, outp, outn, "vcm", control))
    return [cd, nmos, pmos] + wells


def allpass(prefix, inp, inn, outp, outn):
    """Pieces of the all-pass section (lagwell_ap): the core as in the lowpass with gm1 as two
    cells and two dummy gm cells, then the output stage of three like stages and its CMFB."""
    gm1a, gm1b, gm2 = prefix + ".gm1a", prefix + ".gm1b", prefix + ".gm2"
    dummya, dummyb = prefix + ".dummya", prefix + ".dummyb"
    gm3, gm4, gm5 = prefix + ".gm3", prefix + ".gm4", prefix + ".gm5"
    cmfb, output_cmfb = prefix + ".cmfb", prefix + ".ocmfb"
    corep, coren = prefix + ".corep", prefix + ".coren"
    control, output_control = prefix + ".cmctl", prefix + ".octl"
    cd = cap_array(CD_ROWS, prefix + "_cd", exit="high")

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

    wells = (gm_sides(gm1a, GM, inp, inn, corep, coren)
             + gm_sides(gm1b, GM, inp, inn, corep, coren)
             + gm_sides(gm2, GM_FEEDBACK, coren, corep, corep, coren)
             + [dummy_well(gm2 + "_dl", GM_FEEDBACK), dummy_well(gm2 + "_dr", GM_FEEDBACK)]
             + cmfb_sides(cmfb, CMFB, corep, coren, "vcm", control)
             + gm_sides(dummya, GM, corep, coren, "vss", "vss")
             + gm_sides(dummyb, GM, corep, coren, "vss", "vss")
             + gm_sides(gm3, GM_OUTPUT, corep, coren, outp, outn)
             + gm_sides(gm5, GM_OUTPUT, inn, inp, outp, outn)
             + gm_sides(gm4, GM_OUTPUT, outn, outp, outp, outn)
             + cmfb_sides(output_cmfb, CMFB_OUTPUT, outp, outn, "vcm", output_control))
    return [cd, core_sinks, core_tails, stage_sinks, stage_tails] + wells


PORTS = ["vdd", "vss", "inp", "inn", "l0p", "l0n", "l1p", "l1n", "pbias", "nbias", "vcm"]


def core_pieces():
    return lowpass("lp", "inp", "inn", "l0p", "l0n") + allpass("ap1", "l0p", "l0n", "l1p", "l1n")


# Floorplan
#
# The tails sit in the lowest row under the Cd arrays and a vss shield. The rows above are split by
# the spine corridor. Each half of a channel stacks its singles at the bottom, then its differential
# pairs, each pair between vss tracks, and the integrating nodes on top between vss tracks. The table was
# laid out once with the pieces' sizes; when a piece grows, the checks in Floor name what it now
# overlaps, and only the entries that move need editing.

# Floorplan, rows from the bottom: row (its channel lies above it), y of its lower edge, and each
# piece with the x of its left edge
ROWS = [
    ("tails", 0.0, [
        ("lp_tails", 0.0),
        ("ap1_tails", 123.7),
        ("ap1_otails", 334.01),
    ]),
    ("sinks", 188.22, [
        ("ap1_ocmfb_p", 0.0),
        ("ap1_ocmfb_n", 23.43),
        ("ap1_osinks", 46.86),
        ("lp_sinks", 316.96),
        ("lp_cmfb_p", 400.44),
        ("lp_cmfb_n", 423.87),
        ("ap1_sinks", 447.3),
        ("ap1_cmfb_p", 523.4),
        ("ap1_cmfb_n", 546.83),
    ]),
    ("lowpass", 287.62, [
        ("lp_gm1_pa", 17.77),
        ("lp_gm1_na", 49.53),
        ("lp_gm1_nb", 81.29),
        ("lp_gm1_pb", 113.05),
        ("ap1_gm5_pa", 144.81),
        ("ap1_gm5_na", 171.62),
        ("ap1_gm5_nb", 198.43),
        ("ap1_gm5_pb", 225.24),
        ("lp_gm2_dl", 316.96),
        ("lp_gm2_pa", 357.38),
        ("lp_gm2_na", 397.8),
        ("lp_gm2_nb", 438.22),
        ("lp_gm2_pb", 478.64),
        ("lp_gm2_dr", 519.06),
    ]),
    ("core", 331.21, [
        ("ap1_gm2_dl", 9.53),
        ("ap1_gm2_pa", 49.95),
        ("ap1_gm2_na", 90.37),
        ("ap1_gm2_nb", 130.79),
        ("ap1_gm2_pb", 171.21),
        ("ap1_gm2_dr", 211.63),
        ("ap1_dummya_pa", 316.96),
        ("ap1_dummya_na", 348.72),
        ("ap1_gm1a_pa", 380.48),
        ("ap1_gm1a_na", 412.24),
        ("ap1_gm1a_nb", 444.0),
        ("ap1_gm1a_pb", 475.76),
        ("ap1_dummya_nb", 507.52),
        ("ap1_dummya_pb", 539.28),
    ]),
    ("load", 367.6, [
        ("ap1_gm4_pa", 37.57),
        ("ap1_gm4_na", 64.38),
        ("ap1_gm4_nb", 91.19),
        ("ap1_gm4_pb", 118.0),
        ("ap1_gm3_pa", 144.81),
        ("ap1_gm3_na", 171.62),
        ("ap1_gm3_nb", 198.43),
        ("ap1_gm3_pb", 225.24),
        ("ap1_dummyb_pa", 316.96),
        ("ap1_dummyb_na", 348.72),
        ("ap1_gm1b_pa", 380.48),
        ("ap1_gm1b_na", 412.24),
        ("ap1_gm1b_nb", 444.0),
        ("ap1_gm1b_pb", 475.76),
        ("ap1_dummyb_nb", 507.52),
        ("ap1_dummyb_pb", 539.28),
]),
]

# Metal4 spines in the corridor, (x, net) from the left
SPINES = [
    (257.305, "vss"),
    (258.505, "lp.gm1.srcp"),
    (259.705, "lp.gm1.srcn"),
    (260.905, "vss"),
    (262.105, "ap1.ocmfb.tailp"),
    (264.505, "ap1.ocmfb.tailn"),
    (265.705, "vss"),
    (266.905, "vss"),
    (268.105, "l1p"),
    (270.505, "l1n"),
    (271.705, "vss"),
    (272.905, "ap1.gm2.srcp"),
    (274.105, "ap1.gm2.srcn"),
    (275.305, "vss"),
    (276.505, "l0p"),
    (277.705, "l0n"),
    (278.905, "vss"),
    (280.105, "vss"),
    (281.305, "vss"),
    (282.505, "ap1.corep"),
    (283.705, "ap1.coren"),
    (284.905, "vss"),
    (286.105, "lp.cmfb.tailp"),
    (287.305, "lp.cmfb.tailn"),
    (288.505, "ap1.gm4.srcp"),
    (289.705, "ap1.gm4.srcn"),
    (290.905, "lp.gm2.srcp"),
    (292.105, "lp.gm2.srcn"),
    (293.305, "ap1.gm1a.srcp"),
    (294.505, "ap1.gm1a.srcn"),
    (295.705, "ap1.gm5.srcp"),
    (296.905, "ap1.gm5.srcn"),
    (298.105, "ap1.gm3.srcp"),
    (299.305, "ap1.gm3.srcn"),
    (300.505, "ap1.dummya.srcp"),
    (301.705, "ap1.dummya.srcn"),
    (302.905, "ap1.gm1b.srcp"),
    (304.105, "ap1.gm1b.srcn"),
    (305.305, "ap1.cmfb.tailp"),
    (306.505, "ap1.cmfb.tailn"),
    (307.705, "ap1.dummyb.srcp"),
    (308.905, "ap1.dummyb.srcn"),
    (310.105, "vss"),
    (311.305, "l0p"),
    (312.505, "l0n"),
    (313.705, "vss"),
]

# Metal3 tracks: channel, y, net, x of both ends, from the bottom
TRACKS = [
    ("tails", 142.92, "vss", 0.0, 569.44),
    ("tails", 151.42, "vdd", 1.3, 566.79),
    ("tails", 152.62, "pbias", 2.65, 336.66),
    ("tails", 153.82, "vss", 288.505, 556.41),
    ("tails", 153.82, "vss", 87.34, 259.705),
    ("tails", 155.02, "ap1.gm4.srcp", 288.505, 556.41),
    ("tails", 155.02, "lp.gm1.srcp", 87.34, 259.705),
    ("tails", 156.22, "ap1.gm4.srcn", 288.505, 556.41),
    ("tails", 156.22, "lp.gm1.srcn", 87.34, 259.705),
    ("tails", 157.42, "vss", 85.84, 556.41),
    ("tails", 158.62, "ap1.gm5.srcp", 295.705, 554.91),
    ("tails", 158.62, "lp.gm2.srcp", 85.84, 292.105),
    ("tails", 159.82, "ap1.gm5.srcn", 295.705, 554.91),
    ("tails", 159.82, "lp.gm2.srcn", 85.84, 292.105),
    ("tails", 161.02, "vss", 295.705, 554.91),
    ("tails", 161.02, "vss", 85.84, 292.105),
    ("tails", 162.22, "ap1.gm3.srcp", 298.105, 553.41),
    ("tails", 162.22, "lp.cmfb.tailp", 107.37, 287.305),
    ("tails", 163.42, "ap1.gm3.srcn", 298.105, 553.41),
    ("tails", 163.42, "lp.cmfb.tailn", 107.37, 287.305),
    ("tails", 164.62, "vss", 107.37, 565.29),
    ("tails", 165.82, "ap1.gm1b.srcp", 208.04, 304.105),
    ("tails", 165.82, "ap1.gm4.tailp1", 310.105, 565.29),
    ("tails", 167.02, "ap1.gm1b.srcn", 208.04, 304.105),
    ("tails", 167.02, "ap1.gm4.tailn1", 310.105, 565.29),
    ("tails", 168.22, "vss", 208.04, 565.29),
    ("tails", 169.42, "ap1.cmfb.tailp", 305.305, 326.76),
    ("tails", 169.42, "ap1.gm1a.srcp", 211.04, 294.505),
    ("tails", 169.42, "ap1.gm5.tailp1", 330.0, 563.79),
    ("tails", 170.62, "ap1.cmfb.tailn", 305.305, 326.76),
    ("tails", 170.62, "ap1.gm1a.srcn", 211.04, 294.505),
    ("tails", 170.62, "ap1.gm5.tailn1", 330.0, 563.79),
    ("tails", 171.82, "vss", 209.54, 563.79),
    ("tails", 173.02, "ap1.dummya.srcp", 300.505, 310.105),
    ("tails", 173.02, "ap1.gm2.srcp", 209.54, 274.105),
    ("tails", 173.02, "ap1.gm3.tailp1", 330.0, 562.29),
    ("tails", 174.22, "ap1.dummya.srcn", 300.505, 310.105),
    ("tails", 174.22, "ap1.gm2.srcn", 209.54, 274.105),
    ("tails", 174.22, "ap1.gm3.tailn1", 330.0, 562.29),
    ("tails", 175.42, "vss", 209.54, 562.29),
    ("tails", 177.82, "ap1.ocmfb.tailp", 262.105, 328.26),
    ("tails", 180.22, "ap1.ocmfb.tailn", 262.105, 328.26),
    ("tails", 182.62, "vss", 262.105, 328.26),
    ("tails", 183.82, "ap1.dummyb.srcp", 303.73, 310.105),
    ("tails", 185.02, "ap1.dummyb.srcn", 303.73, 310.105),
    ("tails", 186.22, "vss", 303.73, 310.105),
    ("sinks", 265.22, "vcm", 2.65, 549.48),
    ("sinks", 266.42, "vss", 16.18, 563.01),
    ("sinks", 267.62, "ap1.octl", 19.18, 519.15),
    ("sinks", 268.82, "nbias", 49.51, 451.45),
    ("sinks", 270.02, "ap1.cmctl", 449.95, 566.01),
    ("sinks", 270.02, "lp.cmctl", 319.61, 443.05),
    ("sinks", 270.02, "vss", 4.15, 270.505),
    ("sinks", 271.22, "vss", 305.305, 554.13),
    ("sinks", 272.42, "ap1.cmfb.tailp", 305.305, 554.13),
    ("sinks", 272.42, "l1p", 4.15, 270.505),
    ("sinks", 273.62, "ap1.cmfb.tailn", 305.305, 554.13),
    ("sinks", 274.82, "l1n", 4.15, 270.505),
    ("sinks", 274.82, "vss", 286.105, 554.13),
    ("sinks", 276.02, "lp.cmfb.tailp", 286.105, 431.17),
    ("sinks", 277.22, "lp.cmfb.tailn", 286.105, 431.17),
    ("sinks", 277.22, "vss", 1.3, 270.505),
    ("sinks", 278.42, "vss", 276.505, 550.98),
    ("sinks", 279.62, "ap1.ocmfb.tailp", 1.3, 264.505),
    ("sinks", 279.62, "l0p", 276.505, 550.98),
    ("sinks", 280.82, "l0n", 276.505, 550.98),
    ("sinks", 282.02, "ap1.ocmfb.tailn", 1.3, 264.505),
    ("sinks", 282.02, "vss", 276.505, 550.98),
    ("sinks", 283.22, "ap1.corep", 276.505, 550.98),
    ("sinks", 284.42, "ap1.coren", 276.505, 550.98),
    ("sinks", 284.42, "vss", 1.3, 264.505),
    ("sinks", 285.62, "vss", 276.505, 550.98),
    ("lowpass", 306.41, "ap1.gm5.mid", 167.17, 247.6),
    ("lowpass", 306.41, "lp.gm1.mid", 45.08, 140.36),
    ("lowpass", 306.41, "lp.gm2.mid", 393.35, 514.61),
    ("lowpass", 307.61, "vss", 19.07, 259.705),
    ("lowpass", 307.61, "vss", 290.905, 555.03),
    ("lowpass", 308.81, "lp.gm1.srcp", 19.07, 259.705),
    ("lowpass", 308.81, "lp.gm2.srcp", 290.905, 501.62),
    ("lowpass", 310.01, "lp.gm1.srcn", 19.07, 259.705),
    ("lowpass", 310.01, "lp.gm2.srcn", 290.905, 461.2),
    ("lowpass", 311.21, "vss", 19.07, 259.705),
    ("lowpass", 311.21, "vss", 290.905, 501.62),
    ("lowpass", 312.41, "inp", 20.42, 257.305),
    ("lowpass", 313.61, "inn", 20.42, 257.305),
    ("lowpass", 314.81, "vss", 20.42, 296.905),
    ("lowpass", 316.01, "ap1.gm5.srcp", 146.11, 296.905),
    ("lowpass", 317.21, "ap1.gm5.srcn", 146.11, 296.905),
    ("lowpass", 318.41, "vss", 146.11, 296.905),
    ("lowpass", 320.81, "l1p", 155.99, 270.505),
    ("lowpass", 323.21, "l1n", 155.99, 270.505),
    ("lowpass", 325.61, "vss", 33.95, 498.47),
    ("lowpass", 326.81, "l0p", 33.95, 498.47),
    ("lowpass", 328.01, "l0n", 33.95, 498.47),
    ("lowpass", 329.21, "vss", 33.95, 498.47),
    ("core", 348.8, "ap1.dummya.mid", 344.27, 566.59),
    ("core", 350.0, "ap1.gm1a.mid", 407.79, 503.07),
    ("core", 350.0, "ap1.gm2.mid", 85.92, 207.18),
    ("core", 351.2, "vss", 10.83, 562.26),
    ("core", 352.4, "ap1.dummya.srcp", 300.505, 562.26),
    ("core", 352.4, "ap1.gm2.srcp", 51.25, 274.105),
    ("core", 353.6, "ap1.dummya.srcn", 301.705, 530.5),
    ("core", 353.6, "ap1.gm2.srcn", 91.67, 274.105),
    ("core", 354.8, "vss", 51.25, 562.26),
    ("core", 356.0, "ap1.gm1a.srcp", 293.305, 498.74),
    ("core", 357.2, "ap1.gm1a.srcn", 294.505, 466.98),
    ("core", 358.4, "vss", 52.6, 559.11),
    ("core", 359.6, "l0p", 52.6, 559.11),
    ("core", 360.8, "l0n", 52.6, 559.11),
    ("core", 362.0, "vss", 52.6, 559.11),
    ("core", 363.2, "ap1.corep", 52.6, 559.11),
    ("core", 364.4, "ap1.coren", 52.6, 559.11),
    ("core", 365.6, "vss", 52.6, 559.11),
    ("load", 385.93, "ap1.gm3.mid", 167.17, 247.6),
    ("load", 385.93, "ap1.gm4.mid", 59.93, 140.36),
    ("load", 385.93, "vss", 310.105, 555.46),
    ("load", 387.13, "ap1.dummyb.mid", 344.27, 566.59),
    ("load", 387.13, "vss", 38.87, 289.705),
    ("load", 388.33, "ap1.gm1b.mid", 407.79, 503.07),
    ("load", 388.33, "ap1.gm4.srcp", 38.87, 289.705),
    ("load", 389.53, "ap1.gm4.srcn", 38.87, 289.705),
    ("load", 389.53, "vss", 310.105, 562.26),
    ("load", 390.73, "ap1.dummyb.srcp", 307.705, 562.26),
    ("load", 390.73, "vss", 38.87, 289.705),
    ("load", 391.93, "ap1.dummyb.srcn", 308.905, 530.5),
    ("load", 393.13, "l1p", 40.22, 270.505),
    ("load", 393.13, "vss", 310.105, 562.26),
    ("load", 394.33, "ap1.gm1b.srcp", 302.905, 498.74),
    ("load", 395.53, "ap1.gm1b.srcn", 304.105, 466.98),
    ("load", 395.53, "l1n", 40.22, 270.505),
    ("load", 396.73, "vss", 310.105, 562.26),
    ("load", 397.93, "l0p", 311.305, 478.41),
    ("load", 397.93, "vss", 40.22, 299.305),
    ("load", 399.13, "ap1.gm3.srcp", 146.11, 299.305),
    ("load", 399.13, "l0n", 312.505, 495.59),
    ("load", 400.33, "ap1.gm3.srcn", 146.11, 299.305),
    ("load", 400.33, "vss", 310.105, 559.11),
    ("load", 401.53, "vss", 146.11, 559.11),
    ("load", 402.73, "ap1.corep", 147.46, 559.11),
    ("load", 403.93, "ap1.coren", 147.46, 559.11),
    ("load", 405.13, "vss", 147.46, 559.11),
]

# Cd arrays over the tails: array, x, y, P net, N net, y of the P and N straps
CAPS = [
    ("lp_cd", 26.845, 4.0, "l0p", "l0n", 148.92, 144.92),
    ("ap1_cd", 287.305, 4.0, "ap1.corep", "ap1.coren", 144.92, 148.92),
]

# vss-tied Metal4 over the whole tails row, under the Cd arrays
SHIELDS = [
    (0.0, 0.0, 569.44, 143.22),
]


def core_cell():
    floor = Floor("lagwell_core", PORTS, core_pieces())
    return floor.build(ROWS, SPINES, TRACKS, CAPS, SHIELDS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/core_gds")
    args = parser.parse_args(argv)
    os.makedirs(args.folder, exist_ok=True)
    floor = core_cell()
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
