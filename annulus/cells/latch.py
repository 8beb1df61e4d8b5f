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
    Device("M1", 5.0, 0.13, 4, "TAIL", "CLK", "VSS"),
    Device("M2", 5.4, 0.13, 6, "DP", "INP", "TAIL"),
    Device("M3", 5.4, 0.13, 6, "DN", "INN", "TAIL"),
    Device("M4", 1.65, 0.13, 2, "SB", "RB", "DP"),
    Device("M5", 1.65, 0.13, 2, "RB", "SB", "DN"),
    Device("M6", 0.15, 0.13, 1, "S", "SB", "VSS"),
    Device("M7", 0.15, 0.13, 1, "R", "RB", "VSS"),
    Device("M8", 0.7, 0.13, 1, "SZ", "S", "VSS"),
    Device("M9", 0.7, 0.13, 1, "RZ", "R", "VSS"),
    Device("M10", 0.4, 0.13, 1, "Q", "R", "VSS"),
    Device("M11", 0.4, 0.13, 1, "QB", "S", "VSS"),
    Device("M12", 0.15, 0.13, 1, "Q", "QB", "VSS"),
    Device("M13", 0.15, 0.13, 1, "QB", "Q", "VSS"),
)}
PMOS = {device.name: device for device in (
    Device("M14", 0.6, 0.13, 1, "SB", "CLK", "VDD"),
    Device("M15", 0.6, 0.13, 1, "RB", "CLK", "VDD"),
    Device("M16", 1.0, 0.13, 1, "DP", "CLK", "VDD"),
    Device("M17", 1.0, 0.13, 1, "DN", "CLK", "VDD"),
    Device("M18", 0.5, 0.13, 1, "SB", "S", "VDD"),
    Device("M19", 0.5, 0.13, 1, "RB", "R", "VDD"),
    Device("M20", 1.0, 0.13, 1, "S", "SB", "VDD"),
    Device("M21", 1.0, 0.13, 1, "R", "RB", "VDD"),
    Device("M22", 0.4, 0.13, 1, "SZ", "S", "VDD"),
    Device("M23", 0.4, 0.13, 1, "RZ", "R", "VDD"),
    Device("M24", 1.2, 0.13, 1, "Q", "SZ", "VDD"),
    Device("M25", 1.2, 0.13, 1, "QB", "RZ", "VDD"),
    Device("M26", 0.15, 0.13, 1, "Q", "QB", "VDD"),
    Device("M27", 0.15, 0.13, 1, "QB", "Q", "VDD"),
)}

# Rows from the axis outwards: the device on the axis, if any, then left and right neighbours.
# Every pair is mirrored about the axis, the set side (SB, S, SZ) on the left. M11 and M10 are
# swapped so that S drives only devices on its own side. Of all orders of the pmos pairs, this one
# gives the narrowest row, and among those the shortest tracks of SB, RB, S, R, DP, DN and TAIL.
NMOS_ROW = ("M1", [("M2", "M3"), ("M4", "M5"), ("M6", "M7"), ("M8", "M9"), ("M11", "M10"), ("M12", "M13")])
PMOS_ROW = (None, [("M18", "M19"), ("M20", "M21"), ("M16", "M17"), ("M14", "M15"), ("M24", "M25"),
                   ("M22", "M23"), ("M26", "M27")])

# Track rows from the nmos row upwards, nets of one row side by side. The rows mirror about the
# axis net for net. SB and RB, and Q and QB, must cross the axis, so each pair twists on two rows:
# a net listed twice runs on the row where it stands first left of the axis and on the row where it
# stands last right of it, and the two swap over Metal4 and Metal5 at the axis. VSS shields keep
# the core nets off Q, QB and CLK. SB and RB keep a spare row between their two rows instead, since
# a shield there loads them in reset as well. Each fF on SB or RB costs about 26 mV of offset if it
# lies on one side only, and about 35 ps of clock-to-Q at ss, -40 C if it lies on both.
TRACK_ROWS = (("INP", "TAIL", "INN"), ("DP", "DN"), ("S", "R"), (), ("SB", "RB"), (), ("RB", "SB"),
              ("VSS",), ("Q", "QB"), ("VSS",), ("QB", "Q"), (), ("SZ", "CLK", "RZ"))

# Nets on the shield rows, tied to the nmos ring at both ends
SHIELDS = ("VSS",)

# Crossing of a twisted pair: vias this far either side of the axis, the jogs this far
CROSS = 0.7
JOG = 0.1
CROSS_WIDTH = 0.2

# Metal4 pad of a crossing via, long in x: the Metal5 net's pad lands only a stack and needs Mn.d area,
# and the pads of the two nets lie one track pitch apart in y
CROSS_PAD = (0.52, 0.29)

# Gate head above the strap tops, as on the preamp tails
GATE_POLY = (0.18, 0.48)
GATE_CONT = (0.25, 0.41)
GATE_METAL = (0.20, 0.46)
GATE_PAD = 0.15
CONT = tech.RULES["Cnt.a"]
ENDCAP = tech.RULES["M1.c1"]

# Gate via of the centre device, raised so that its Metal2 pad clears the drain join by Mn.b
GATE_LIFT = 0.36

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

# Space between two tracks that share a row
SHARE_GAP = 0.3

# Clearances in um: between neighbouring units, units to their ring, rings to the tracks
UNIT_GAP = 0.25
RING_GAP = 0.6
CHANNEL_GAP = 0.5

# Least overhang of the pmos ring's inner edge past the nmos ring
FEED_CLEAR = 0.2

# Step and limit of the search that keeps pmos stubs off the nmos stubs, and the least distance
# in x between two stubs that may pass each other in y
SHIFT_STEP = 0.05
SHIFT_MAX = 10.0
STUB_CLEAR = 0.52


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


def _unit(layout, device, kind, supply, centred=False):
    """Draw a device with every terminal brought to a Metal2 exit that leaves upwards.

    A centred device takes its gate up over its middle strap instead of out to a lane.
    """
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

    # Run the gate metal out to a lane left of the first strap, or lift it over the middle strap
    middle = (straps[0].center().x + straps[-1].center().x) / 2
    if centred:
        gate_x, gate_y = middle, GATE_LIFT
        rect(cell, "Metal1", first - CONT / 2 - ENDCAP, GATE_METAL[0], last + CONT / 2 + ENDCAP, GATE_METAL[1])
    else:
        gate_x, gate_y = straps[0].center().x - LANE, sum(GATE_METAL) / 2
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

    # Take a centred device up from every drain, so that its stubs mirror about the axis
    for box in drains if centred else [drains[len(drains) // 2]]:
        exits.append((device.d, box.center().x, via_y))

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
    return Unit(device, cell, exits, supplies, middle)


def _rows(track_rows):
    """Row of each net left and right of the axis, from the track plan."""
    listed = {net: [(index, True, True)] for index, names in enumerate(track_rows) for net in names if net in SHIELDS}
    for index, names in enumerate(track_rows):
        for position, net in enumerate(names):
            if net in SHIELDS:
                continue
            listed.setdefault(net, []).append((index, position == 0, position == len(names) - 1))
    rows = {}
    for net, found in listed.items():
        if len(found) == 1:
            rows[net] = (found[0][0], found[0][0])
            continue
        left = [index for index, first, _ in found if first]
        right = [index for index, _, last in found if last]
        if len(found) != 2 or len(left) != 1 or len(right) != 1 or left == right:
            raise RuntimeError(f"net {net} must stand first on one track row and last on one other")
        rows[net] = (left[0], right[0])
    return rows


def _row(rows, net, x):
    left, right = rows[net]
    if left != right and abs(x) < tech.DBU:
        raise RuntimeError(f"twisted net {net} has an exit on the axis")
    return left if x < 0 else right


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

    The pmos row is placed after the nmos row. A pmos stub may come within STUB_CLEAR
    of an nmos stub only where the nmos net's track lies below the pmos net's, so that
    the two stubs end before they meet, or where both are one net at one x. A pair is
    shifted outwards by SHIFT_STEP until its stubs keep to this.
    """

    def __init__(self, flip, rows, blocked=()):
        self.flip, self.rows, self.blocked = flip, rows, list(blocked)
        self.base_y = 0.0
        self.placed = []

        # Start a row without a centre device so that its first pair lies UNIT_GAP apart
        self.left = self.right = -UNIT_GAP / 2

    def trans(self, x, mirror):
        # Mirror in x for the right partner, in y for the pmos row
        if self.flip:
            return db.DTrans(2, False, x, self.base_y) if mirror else db.DTrans(0, True, x, self.base_y)
        return db.DTrans(2, True, x, self.base_y) if mirror else db.DTrans(0, False, x, self.base_y)

    def clear(self, unit, x, mirror):
        trans = self.trans(x, mirror)
        for net, exit_x, exit_y in unit.exits:
            point_x = (trans * db.DPoint(exit_x, exit_y)).x
            for other, other_x in self.blocked:
                if abs(point_x - other_x) >= STUB_CLEAR:
                    continue
                if other == net and abs(point_x - other_x) < tech.DBU:
                    continue
                if other == net or _row(self.rows, other, other_x) >= _row(self.rows, net, point_x):
                    return False
        return True

    def put(self, unit, x, mirror):
        self.placed.append((unit, x, mirror))
        return self.trans(x, mirror) * unit.cell.dbbox()

    def centre(self, unit):
        # Slide the lone device off the axis, alternately right and left, until its stubs are clear
        for step in range(int(SHIFT_MAX / SHIFT_STEP) + 1):
            x = (step + 1) // 2 * SHIFT_STEP * (1 if step % 2 else -1) - unit.middle
            if self.clear(unit, x, False):
                break
        else:
            raise RuntimeError(f"no clear place for {unit.device.name}")
        placed = self.put(unit, x, False)
        self.left, self.right = placed.left, placed.right

    def shifts(self, unit, reach):
        """Shifts from reach outwards in steps, and each shift that sets an exit on a stub of its own net."""
        found = {round(reach + step * SHIFT_STEP, 6) for step in range(int(SHIFT_MAX / SHIFT_STEP) + 1)}
        right = unit.cell.dbbox().right
        for net, exit_x, _ in unit.exits:
            for other, other_x in self.blocked:
                shift = -(other_x - exit_x) - right
                if other == net and reach <= shift <= reach + SHIFT_MAX:
                    found.add(round(shift, 6))
        return sorted(found)

    def pair(self, left, right, matched):
        reach = max(-self.left, self.right) + UNIT_GAP
        for shift in self.shifts(left, reach):
            left_x = -shift - left.cell.dbbox().right
            right_x = -left_x if matched else shift + right.cell.dbbox().right
            if self.clear(left, left_x, False) and self.clear(right, right_x, True):
                break
        else:
            raise RuntimeError(f"no clear place for {left.device.name} and {right.device.name}")
        self.left = min(self.left, self.put(left, left_x, False).left)
        self.right = max(self.right, self.put(right, right_x, True).right)

    def units(self):
        return [(unit, self.trans(x, mirror)) for unit, x, mirror in self.placed]

    def insert(self, cell):
        for unit, trans in self.units():
            cell.insert(db.DCellInstArray(unit.cell.cell_index(), trans))

    def exits(self):
        for unit, trans in self.units():
            for net, x, y in unit.exits:
                yield net, trans * db.DPoint(x, y)

    def bound(self):
        return bound([trans * unit.cell.dbbox() for unit, trans in self.units()])


def _spans(placed_rows, rows):
    """Track segments of each net as (row, low, high), from its exits in the placed rows.

    A twisted net has a segment on each side, and each reaches the crossing beside the axis.
    """
    xs = {}
    for row in placed_rows:
        for net, point in row.exits():
            xs.setdefault(net, []).append(point.x)
    spans = {}
    for net, found in xs.items():
        left, right = rows[net]
        if left == right:
            spans[net] = [(left, min(found) - TRACK_OVERHANG, max(found) + TRACK_OVERHANG)]
            continue
        sides = ([x for x in found if x < 0] + [-CROSS], [x for x in found if x > 0] + [CROSS])
        spans[net] = [(left, min(sides[0]) - TRACK_OVERHANG, max(sides[0]) + PAD / 2),
                      (right, min(sides[1]) - PAD / 2, max(sides[1]) + TRACK_OVERHANG)]
    return spans


def _cross(cell, y_lower, y_upper, metals):
    """Swap a twisted pair at the axis, the net first on the lower row over the first of metals, its partner over the second.

    Each net's via lands on its own Metal3 segment and carries a CROSS_PAD on Metal4, so that the
    Metal4 and Metal5 shapes together mirror about the axis.
    """
    for sign, metal in zip((1, -1), metals):
        start, end = (-sign * CROSS, y_lower), (sign * CROSS, y_upper)
        for x, y in (start, end):
            via(cell, "Metal3", "Metal4", x, y)
            rect(cell, "Metal4", x - CROSS_PAD[0] / 2, y - CROSS_PAD[1] / 2, x + CROSS_PAD[0] / 2, y + CROSS_PAD[1] / 2)
            if metal == "Metal5":
                via(cell, "Metal4", "Metal5", x, y)
        jog = sign * JOG
        wire(cell, metal, [start, (jog, y_lower), (jog, y_upper), end], CROSS_WIDTH)


def _build(row_spec, units, flip, rows, blocked=()):
    row = Row(flip, rows, blocked)
    centre, pairs = row_spec
    if centre:
        row.centre(units[centre])
    for left, right in pairs:
        a, b = units[left].device, units[right].device
        row.pair(units[left], units[right], (a.w, a.l, a.ng) == (b.w, b.l, b.ng))
    return row


def draw(layout):
    cell = layout.create_cell(NAME)
    nmos_units = {name: _unit(layout, device, "nmos", "VSS", name == NMOS_ROW[0]) for name, device in NMOS.items()}
    pmos_units = {name: _unit(layout, device, "pmos", "VDD") for name, device in PMOS.items()}

    # Refuse a net that has no track row
    rows = _rows(TRACK_ROWS)
    nets = {net for unit in list(nmos_units.values()) + list(pmos_units.values()) for net, _, _ in unit.exits}
    missing = sorted(nets - set(rows))
    if missing:
        raise RuntimeError(f"no track row for {', '.join(missing)}")

    # Place both rows in x, the pmos row clear of the nmos stubs
    lower = _build(NMOS_ROW, nmos_units, False, rows)
    upper = _build(PMOS_ROW, pmos_units, True, rows, [(net, point.x) for net, point in lower.exits()])

    # Check that the tracks of each row lie clear of one another
    spans = _spans((lower, upper), rows)
    for index, names in enumerate(TRACK_ROWS):
        segments = [(net, low, high) for net in names if net in spans for row, low, high in spans[net] if row == index]
        for (first, _, end), (second, start, _) in zip(segments, segments[1:]):
            if end + SHARE_GAP > start:
                raise RuntimeError(f"tracks {first} and {second} overlap on their row")

    # Fix the nmos ring first, since its top sets where the tracks start
    head = max(unit.cell.dbbox().top for unit in nmos_units.values())
    nmos_top = _up(head + RING_GAP)
    first_track = nmos_top + ring_width("ptap") + CHANNEL_GAP + TRACK / 2
    heights = [first_track + index * TRACK_PITCH for index in range(len(TRACK_ROWS))]

    # Turn the pmos row over above the tracks
    pmos_head = max(unit.cell.dbbox().top for unit in pmos_units.values())
    pmos_bottom = heights[-1] + TRACK / 2 + CHANNEL_GAP + ring_width("ntap")
    upper.base_y = _up(pmos_bottom + RING_GAP + pmos_head)
    lower.insert(cell)
    upper.insert(cell)

    # Ring each row. The slice feeds VDD down the side of the pmos ring on Metal2, so the pmos ring
    # stands out past the nmos ring and its stubs by FEED_CLEAR.
    nmos_inner = _snap(_centred(lower.bound().enlarged(RING_GAP)))
    pmos_inner = _snap(_centred(upper.bound().enlarged(RING_GAP)))
    reach = max(pmos_inner.right, nmos_inner.right + ring_width("ptap") + FEED_CLEAR)
    pmos_inner = db.DBox(-reach, pmos_inner.bottom, reach, pmos_inner.top)
    nmos_ring = ring(layout, nmos_inner, ring_width("ptap"), "ptap", name=f"{NAME}_ring_n")
    cell.insert(db.DCellInstArray(nmos_ring.cell.cell_index(), db.DTrans()))
    pmos_ring = ring(layout, pmos_inner, ring_width("ntap"), "ntap", name=f"{NAME}_ring_p")
    cell.insert(db.DCellInstArray(pmos_ring.cell.cell_index(), db.DTrans()))

    # Drop the supply sources onto their rings
    for row, edge in ((lower, nmos_inner.bottom - 0.1), (upper, pmos_inner.top + 0.1)):
        for unit, trans in row.units():
            for strap in unit.supply:
                box = trans * strap
                rect(cell, "Metal1", box.left, min(box.bottom, edge), box.right, max(box.top, edge))

    # Run every exit on Metal2 to its net's Metal3 track on its side of the axis
    stubs = []
    for row in (lower, upper):
        for net, point in row.exits():
            y = heights[_row(rows, net, point.x)]
            wire(cell, "Metal2", [(point.x, point.y), (point.x, y)], STUB)
            via(cell, "Metal2", "Metal3", point.x, y)
            stubs.append(point.x)
    pins = {}
    for net, segments in spans.items():
        boxes = [wire(cell, "Metal3", [(low, heights[row]), (high, heights[row])], TRACK)[0]
                 for row, low, high in segments]

        # Pin a twisted net on its lower row, so that the pins of a pair mirror
        pins[net] = boxes[0] if len(boxes) == 1 or segments[0][0] < segments[1][0] else boxes[1]

    # Swap each twisted pair at the axis, the set side over Metal4 and Metal5 in turn, so that the
    # crossings of SB and Q couple as those of RB and QB do
    crossings = 0
    for names in TRACK_ROWS:
        if len(names) == 2 and rows[names[0]][0] < rows[names[0]][1]:
            low, high = rows[names[0]]
            metals = ("Metal4", "Metal5") if crossings % 2 == 0 else ("Metal5", "Metal4")
            _cross(cell, heights[low], heights[high], metals)
            crossings += 1

    # Run each shield row past the outermost stubs and tie it down at both ends onto the nmos ring
    tie = _up(max(abs(x) for x in stubs) + STUB_CLEAR)
    corner = nmos_inner.top + ring_width("ptap") / 2
    if tie + STUB / 2 > nmos_inner.right:
        raise RuntimeError("no room for the shield ties inside the nmos ring")
    for index, names in enumerate(TRACK_ROWS):
        for _ in set(names) & set(SHIELDS):
            wire(cell, "Metal3", [(-tie, heights[index]), (tie, heights[index])], TRACK)
            for x in (-tie, tie):
                via(cell, "Metal1", "Metal2", x, corner)

                # Run the via pad out to the ring's outer edge: the pad is taller than the ring's
                # Metal1, and a gap to the ring side would leave a notch
                side = math.copysign(nmos_inner.right + ring_width("ptap"), x)
                rect(cell, "Metal1", min(x - PAD / 2, side), corner - PAD / 2, max(x + PAD / 2, side), corner + PAD / 2)
                wire(cell, "Metal2", [(x, corner), (x, heights[index])], STUB)
                via(cell, "Metal2", "Metal3", x, heights[index])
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
