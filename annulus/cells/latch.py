"""flash5 StrongARM latch layout"""

import math
from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..layout import Drawn, Port, label, layer, rect
from ..prims.mos import nmos
from ..prims.pmos import pmos
from ..prims.tap import ring, ring_width
from ..route import bound, via, wire

NAME = "flash5_latch"
PORTS = ("INP", "INN", "CLK", "Q", "QB", "VDD", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    w: float
    l: float
    ng: int
    d: str
    g: str
    s: str


# Devices as in xschem/flash5_latch.sch, terminals D, G, S
NMOS = {device.name: device for device in (
    Device("M1", 2.4, 0.13, 2, "TAIL", "CK", "VSS"),
    Device("M2", 5.4, 0.13, 6, "DP", "INP", "TAIL"),
    Device("M3", 5.4, 0.13, 6, "DN", "INN", "TAIL"),
    Device("M4", 1.65, 0.2, 2, "SB", "RB", "DP"),
    Device("M5", 1.65, 0.2, 2, "RB", "SB", "DN"),
    Device("M15", 0.4, 0.13, 1, "Q", "QB", "NQ"),
    Device("M16", 0.7, 0.2, 1, "NQ", "SB", "VSS"),
    Device("M19", 0.4, 0.13, 1, "QB", "Q", "NQB"),
    Device("M20", 0.7, 0.2, 1, "NQB", "RB", "VSS"),
    Device("M21", 1.0, 0.13, 1, "CKB", "CLK", "VSS"),
    Device("M23", 0.2, 0.13, 1, "CK", "CKB", "VSS"),
)}
PMOS = {device.name: device for device in (
    Device("M6", 0.8, 0.13, 1, "SB", "RB", "VDD"),
    Device("M7", 0.8, 0.13, 1, "RB", "SB", "VDD"),
    Device("M8", 0.45, 0.13, 1, "SB", "CK", "VDD"),
    Device("M9", 0.45, 0.13, 1, "RB", "CK", "VDD"),
    Device("M10", 0.25, 0.13, 1, "DP", "CK", "VDD"),
    Device("M11", 0.25, 0.13, 1, "DN", "CK", "VDD"),
    Device("M12", 0.15, 0.13, 1, "SB", "CK", "RB"),
    Device("M13", 0.8, 0.13, 1, "Q", "SB", "VDD"),
    Device("M14", 0.15, 0.13, 1, "Q", "QB", "VDD"),
    Device("M17", 0.8, 0.13, 1, "QB", "RB", "VDD"),
    Device("M18", 0.15, 0.13, 1, "QB", "Q", "VDD"),
    Device("M22", 0.3, 0.13, 1, "CKB", "CLK", "VDD"),
    Device("M24", 1.9, 0.13, 2, "CK", "CKB", "VDD"),
)}

# Rows from the axis outwards: the device on the axis, then left and right neighbours.
# Pairs of equal devices are mirrored about the axis, the clock buffer is not a pair.
# This pmos order gives the narrowest row of all orders of its pairs.
NMOS_ROW = ("M1", [("M2", "M3"), ("M4", "M5"), ("M15", "M19"), ("M16", "M20"), ("M21", "M23")])
PMOS_ROW = ("M12", [("M6", "M7"), ("M14", "M18"), ("M13", "M17"), ("M8", "M9"), ("M10", "M11"), ("M22", "M24")])

# Gate head above the strap tops, as on the preamp tails
GATE_POLY = (0.18, 0.48)
GATE_CONT = (0.25, 0.41)
GATE_METAL = (0.20, 0.46)
GATE_PAD = 0.15
CONT = tech.RULES["Cnt.a"]
ENDCAP = tech.RULES["M1.c1"]

# Offset of the gate and source exits beside the outer straps
LANE = 0.52

# Source comb below the straps, clear of the drain straps by M1.b
COMB_SPACE = 0.18
COMB_HEIGHT = 0.29

# Metal1 pad below a strap via centre, 0.29 x 0.34 um clears M1.d
STRAP_PAD = 0.195

STUB = 0.2
TRACK = 0.29
TRACK_PITCH = 0.52
TRACK_OVERHANG = 0.5
PAD = 0.29

# Clearances in um: between neighbouring units, units to their ring, rings to the tracks
UNIT_GAP = 0.25
RING_GAP = 0.6
CHANNEL_GAP = 0.5

# Step and limit of the search that keeps pmos stubs off the nmos stubs
SHIFT_STEP = 0.05
SHIFT_MAX = 10.0
STUB_CLEAR = 0.52
STUB_OVERLAP = 0.35


@dataclass
class Unit:
    """One device with its gate head and joins, head base at local y = 0."""

    device: Device
    cell: db.Cell
    exits: list
    supply: list
    middle: float


def _straps(drawn):
    return sorted((port.box for port in drawn.ports if port.layer == "Metal1"), key=lambda box: box.left)


def _gates(drawn):
    return sorted((port.box for port in drawn.ports if port.name == "G"), key=lambda box: box.left)


def _strap_via(cell, strap, y):
    """Via on a strap top, its Metal1 pad run down the strap to meet M1.d on narrow fingers."""
    x = strap.center().x
    via(cell, "Metal1", "Metal2", x, y)
    rect(cell, "Metal1", x - PAD / 2, min(strap.bottom, y - STRAP_PAD), x + PAD / 2, y + PAD / 2)


def _unit(layout, device, kind, supply):
    """Draw a device with every terminal brought to a Metal2 exit that leaves upwards."""
    drawn = (nmos if kind == "nmos" else pmos)(layout, w=device.w, l=device.l, ng=device.ng)
    cell = layout.create_cell(f"{NAME}_{device.name}")
    straps, gates = _straps(drawn), _gates(drawn)
    activ = drawn.cell.dbbox_per_layer(layer(layout, "Activ"))
    base = max(activ.top, max(box.top for box in straps))
    cell.insert(db.DCellInstArray(drawn.cell.cell_index(), db.DTrans(0, -base)))
    straps = [box.moved(0, -base) for box in straps]
    gates = [box.moved(0, -base) for box in gates]
    exits, supplies = [], []

    # Join the gates on a poly bar above the straps and contact each finger
    first, last = gates[0].center().x, gates[-1].center().x
    for box in gates:
        if box.top < GATE_POLY[0]:
            rect(cell, "GatPoly", box.left, box.top, box.right, GATE_POLY[0])
        centre = box.center().x
        rect(cell, "Cont", centre - CONT / 2, GATE_CONT[0], centre + CONT / 2, GATE_CONT[1])
    rect(cell, "GatPoly", first - GATE_PAD, GATE_POLY[0], last + GATE_PAD, GATE_POLY[1])

    # Run the gate metal out to a lane left of the first strap
    gate_x = straps[0].center().x - LANE
    gate_y = sum(GATE_METAL) / 2
    rect(cell, "Metal1", gate_x, GATE_METAL[0], last + CONT / 2 + ENDCAP, GATE_METAL[1])
    via(cell, "Metal1", "Metal2", gate_x, gate_y)
    exits.append((device.g, gate_x, gate_y))

    # Take each drain strap up at its top, joined on Metal2 when there are several
    drains, sources = straps[1::2], straps[0::2]
    via_y = -PAD / 2
    for box in drains:
        _strap_via(cell, box, via_y)
    if len(drains) > 1:
        rect(cell, "Metal2", drains[0].center().x - PAD / 2, via_y - PAD / 2,
             drains[-1].center().x + PAD / 2, via_y + PAD / 2)
    exits.append((device.d, drains[len(drains) // 2].center().x, via_y))

    # Leave supply sources to the ring, take a lone source up, comb several below
    if device.s == supply:
        supplies.extend(sources)
    elif len(sources) == 1:
        x = sources[0].center().x
        _strap_via(cell, sources[0], via_y)
        exits.append((device.s, x, via_y))
    else:
        bottom = min(box.bottom for box in straps)
        top = bottom - COMB_SPACE
        comb_x = sources[-1].center().x + LANE
        comb_y = top - COMB_HEIGHT / 2
        for box in sources:
            rect(cell, "Metal1", box.left, top, box.right, box.bottom)
        rect(cell, "Metal1", sources[0].left, top - COMB_HEIGHT, comb_x, top)
        via(cell, "Metal1", "Metal2", comb_x, comb_y)
        exits.append((device.s, comb_x, comb_y))
    middle = (straps[0].center().x + straps[-1].center().x) / 2
    return Unit(device, cell, exits, supplies, middle)


def _centred(box):
    """Widen a box to be symmetric about the axis x = 0."""
    reach = max(-box.left, box.right)
    return db.DBox(-reach, box.bottom, reach, box.top)


def _up(value):
    return math.ceil(round(value / tech.GRID, 6)) * tech.GRID


def _down(value):
    return math.floor(round(value / tech.GRID, 6)) * tech.GRID


def _snap(box):
    """Grow a box outwards to the grid."""
    return db.DBox(_down(box.left), _down(box.bottom), _up(box.right), _up(box.top))


class Row:
    """Devices placed outwards from the axis at x = 0, head bases on one line.

    A row placed after another keeps its stubs STUB_CLEAR from the stubs of the
    other wherever the two could meet across the tracks, shifting a pair outwards
    by SHIFT_STEP until they are clear.
    """

    def __init__(self, cell, flip, base_y, tracks, blocked=()):
        self.cell, self.flip, self.base_y = cell, flip, base_y
        self.tracks, self.blocked = tracks, list(blocked)
        self.placed = []
        self.left = self.right = 0.0

    def trans(self, x, mirror):
        # Mirror in x for the right partner, in y for the pmos row
        if self.flip:
            return db.DTrans(2, False, x, self.base_y) if mirror else db.DTrans(0, True, x, self.base_y)
        return db.DTrans(2, True, x, self.base_y) if mirror else db.DTrans(0, False, x, self.base_y)

    def stubs(self, unit, trans):
        found = []
        for net, x, y in unit.exits:
            point = trans * db.DPoint(x, y)
            track = self.tracks[net]
            found.append((net, point.x, min(point.y, track), max(point.y, track)))
        return found

    def clear(self, stubs):
        for net, x, low, high in stubs:
            for other, x2, low2, high2 in self.blocked:
                if other == net and abs(x - x2) < tech.DBU:
                    continue
                if abs(x - x2) < STUB_CLEAR and low < high2 + STUB_OVERLAP and low2 < high + STUB_OVERLAP:
                    return False
        return True

    def put(self, unit, trans):
        self.cell.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
        self.placed.append((unit, trans))
        return trans * unit.cell.dbbox()

    def centre(self, unit):
        # Slide the lone device off the axis, alternately right and left, until its stubs are clear
        for step in range(int(SHIFT_MAX / SHIFT_STEP) + 1):
            shift = (step + 1) // 2 * SHIFT_STEP * (1 if step % 2 else -1)
            trans = self.trans(shift - unit.middle, False)
            if self.clear(self.stubs(unit, trans)):
                break
        else:
            raise RuntimeError(f"no clear place for {unit.device.name}")
        placed = self.put(unit, trans)
        self.left, self.right = placed.left, placed.right

    def pair(self, left, right, matched):
        reach = max(-self.left, self.right) + UNIT_GAP
        for step in range(int(SHIFT_MAX / SHIFT_STEP) + 1):
            shift = reach + step * SHIFT_STEP
            left_x = -shift - left.cell.dbbox().right
            left_trans = self.trans(left_x, False)
            if matched:
                right_trans = self.trans(-left_x, True)
            else:
                right_trans = self.trans(shift + right.cell.dbbox().right, True)
            if self.clear(self.stubs(left, left_trans)) and self.clear(self.stubs(right, right_trans)):
                break
        else:
            raise RuntimeError(f"no clear place for {left.device.name} and {right.device.name}")
        self.left = min(self.left, self.put(left, left_trans).left)
        self.right = max(self.right, self.put(right, right_trans).right)

    def all_stubs(self):
        return [stub for unit, trans in self.placed for stub in self.stubs(unit, trans)]

    def bound(self):
        return bound([trans * unit.cell.dbbox() for unit, trans in self.placed])


def _order(nmos_units, pmos_units):
    """Stack the tracks so that nets mostly on the nmos row lie nearest to it."""
    lean = {}
    for units, weight in ((nmos_units, -1), (pmos_units, 1)):
        for unit in units.values():
            for net, _, _ in unit.exits:
                lean.setdefault(net, []).append(weight)
    return sorted(lean, key=lambda net: (sum(lean[net]) / len(lean[net]), net))


def _build(cell, row_spec, units, flip, base_y, tracks, blocked=()):
    row = Row(cell, flip, base_y, tracks, blocked)
    centre, pairs = row_spec
    row.centre(units[centre])
    for left, right in pairs:
        a, b = units[left].device, units[right].device
        row.pair(units[left], units[right], (a.w, a.l, a.ng) == (b.w, b.l, b.ng))
    return row


def draw(layout):
    cell = layout.create_cell(NAME)
    nmos_units = {name: _unit(layout, device, "nmos", "VSS") for name, device in NMOS.items()}
    pmos_units = {name: _unit(layout, device, "pmos", "VDD") for name, device in PMOS.items()}
    nets = _order(nmos_units, pmos_units)

    # Fix the nmos ring first, since its top sets where the tracks start
    head = max(unit.cell.dbbox().top for unit in nmos_units.values())
    nmos_top = _up(head + RING_GAP)
    first_track = nmos_top + ring_width("ptap") + CHANNEL_GAP + TRACK / 2
    tracks = {net: first_track + index * TRACK_PITCH for index, net in enumerate(nets)}

    # Place the nmos row with head bases on y = 0
    lower = _build(cell, NMOS_ROW, nmos_units, False, 0.0, tracks)
    nmos_inner = _snap(_centred(lower.bound().enlarged(RING_GAP)))
    nmos_ring = ring(layout, nmos_inner, ring_width("ptap"), "ptap", name=f"{NAME}_ring_n")
    cell.insert(db.DCellInstArray(nmos_ring.cell.cell_index(), db.DTrans()))

    # Place the pmos row turned over above the tracks, clear of the nmos stubs
    pmos_head = max(unit.cell.dbbox().top for unit in pmos_units.values())
    pmos_bottom = tracks[nets[-1]] + TRACK / 2 + CHANNEL_GAP + ring_width("ntap")
    base_y = _up(pmos_bottom + RING_GAP + pmos_head)
    upper = _build(cell, PMOS_ROW, pmos_units, True, base_y, tracks, lower.all_stubs())
    pmos_inner = _snap(_centred(upper.bound().enlarged(RING_GAP)))
    pmos_ring = ring(layout, pmos_inner, ring_width("ntap"), "ntap", name=f"{NAME}_ring_p")
    cell.insert(db.DCellInstArray(pmos_ring.cell.cell_index(), db.DTrans()))

    # Drop the supply sources onto their rings
    for row, edge in ((lower, nmos_inner.bottom - 0.1), (upper, pmos_inner.top + 0.1)):
        for unit, trans in row.placed:
            for strap in unit.supply:
                box = trans * strap
                rect(cell, "Metal1", box.left, min(box.bottom, edge), box.right, max(box.top, edge))

    # Run every exit on Metal2 to its net's Metal3 track
    spans = {}
    for row in (lower, upper):
        for unit, trans in row.placed:
            for net, x, y in unit.exits:
                point = trans * db.DPoint(x, y)
                wire(cell, "Metal2", [(point.x, point.y), (point.x, tracks[net])], STUB)
                via(cell, "Metal2", "Metal3", point.x, tracks[net])
                spans.setdefault(net, []).append(point.x)
    pins = {}
    for net, xs in spans.items():
        y = tracks[net]
        pins[net] = wire(cell, "Metal3", [(min(xs) - TRACK_OVERHANG, y), (max(xs) + TRACK_OVERHANG, y)], TRACK)[0]
    pins["VSS"] = nmos_ring.port("TAP").box
    pins["VDD"] = pmos_ring.port("TAP").box

    # Label every port in the top cell
    ports = []
    for name in PORTS:
        box = pins[name]
        metal = "Metal1" if name in ("VDD", "VSS") else "Metal3"
        label(cell, f"{metal}.text", name, box.center().x, box.center().y)
        ports.append(Port(name, metal, box))
    return Drawn(cell, ports)
