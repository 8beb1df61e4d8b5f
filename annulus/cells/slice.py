"""flash5 comparator slice layout"""

import math

import klayout.db as db

from ..layout import Drawn, Port, label, rect
from ..prims.mos import nmos
from ..prims.nmos_hv import nmos_hv
from ..prims.npn import npn
from ..prims.rppd import rppd
from ..prims.tap import RING_WIDTH, ring, ring_spacing
from ..route import bound, stack, via, wire
from . import latch

NAME = "flash5_slice"
PORTS = ("VINP", "VINN", "VTP", "VTN", "CLK", "T0", "T1", "T2", "T3", "T4", "TB0", "TB1", "TB2", "TB3", "TB4",
         "VBN", "VBC", "VBT", "Q", "QB", "VDDA", "VDD", "VSS")

# Device sizes, as in xschem/flash5_slice.sch
LOAD = {"w": 1.0, "l": 19.0, "b": 0}
LATCH_LOAD = {"w": 0.5, "l": 6.5, "b": 0}
TAIL = {"w": 4.0, "l": 0.5, "ng": 2}
CASCODE = {"w": 4.0, "l": 0.13, "ng": 2}
SINK = {"w": 1.0, "l": 0.5, "ng": 1}
TRICKLE = {"w": 0.3, "l": 2.0, "ng": 1}
EMITTER_TRICKLE = {"w": 1.0, "l": 0.5, "ng": 2}
PAIR = {"w": 4.0, "l": 0.26, "ng": 2}
STAGE_TAIL = {"w": 4.0, "l": 0.5, "ng": 2}
UNIT_LENGTH = 2.0
UNIT_FINGER = 0.35
SWITCH_LENGTH = 0.45

# Trim units by bit and finger count: MU4 fills the lower row, the rest share the upper row left to right
UNIT_FINGERS = {4: 16, 3: 8, 2: 4, 1: 2, 0: 1, 5: 1}
UPPER_UNITS = (3, 2, 1, 0, 5)

# Floor plan in um, inside the one ptap ring round the whole slice: the two output loads stand in a
# column at the left edge, the npn13G2 block and the latch share the top band, the bias and second
# stage devices stand in row A under the npn block, the trim units in row B and the sg13_hv_nmos
# devices in row C along the bottom edge, where the trim register abuts
EDGE_MOS = 0.4
EDGE_NPN = ring_spacing()
EDGE_LOAD = 0.35
EDGE_LATCH = 0.32
LOAD_GAP = 0.36
LATCH_LOAD_PITCH = 0.86
VDD_DETOUR = 5.0
VDD_GATE_SHIFT = 1.0
VDD_GATE_Y = 0.15
LATCH_GAP = 0.4
COLUMN_X = 3.8
SPINE = (3.35, 3.65)
WIDTH = 0.3
NARROW = 0.2

# Row C: the switch and trickle channels, and the output tracks above them
SWITCH_Y = 0.8
TRICKLE_GAP = 0.1
EMITTER_LINK = 0.2
GATE_CONTACT = 0.36
TRACK_OUTP = 0.79
TRACK_OUTN = 1.3
EB_JOG = 1.75

# Row B: lower and upper trim rows facing each other across the VBT band, supply rails outside
RAIL_LOW = (1.78, 2.06)
TRIM_LOW = 2.5
TRIM_PITCH = 1.49
RAIL_GAP = 0.2
RAIL = 0.3
TRIM_GAP = 0.3

# Row A: device order from left, and the clearance between neighbours
ROW_A_GAP = 0.4
TAIL_GAP = 0.25
STRAP_LOW = 0.5
TIE_BAR = 0.4
STAGE_BAR = 1.6
LANE_LN = 0.4
LANE_LP = 1.0
HEAD_VIA = 0.33
NPN_CLEAR = 5.81

# Rows of the npn block relative to its rows of emitters
NPN_PITCH_X = 5.8
NPN_PITCH_Y = 6.21
PIN_OFFSET = 0.7
PIN_Y = 1.145
TRACK_ABOVE = {"VDDA": 1.8, "OUTN": 2.4}
TRACK_MIDDLE = {"OUTP": 1.9, "VDDA": 2.5}
TRACK_BELOW = {"VBN": -2.98, "VBC": -2.47, "OUTN": -1.96}
FOLLOWER_EXIT = 0.78

# Trunks from the npn block down to row C on Metal4
TRUNK_OUTN = 3.35
TRUNK_OUTP = 3.9
VDDA_RISER = 1.8

# Gate head beyond the strap ends: contact row clear of Cnt.e and M1.b
GATE_CONT = (0.25, 0.41)
GATE_POLY = (0.18, 0.48)
GATE_METAL = (0.20, 0.46)
GATE_ENCLOSURE = 0.07
GATE_METAL_ENCLOSURE = 0.05
CONT = 0.16
GATE_METAL_HEIGHT = (GATE_METAL[0] + GATE_METAL[1]) / 2


def _place(cell, child, x, y, mirror_x=False, mirror_y=False, rotation=0):
    """Insert a child, mirror_x flipping left and right, mirror_y flipping up and down."""
    if mirror_x:
        trans = db.DTrans(db.DTrans.M90, db.DVector(x, y))
    elif mirror_y:
        trans = db.DTrans(db.DTrans.M0, db.DVector(x, y))
    else:
        trans = db.DTrans(rotation, False, x, y)
    cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))
    return trans


class Placed:
    """A MOS device placed in the top cell, its straps and gates in top cell coordinates."""

    def __init__(self, cell, drawn, x, y, mirror_x=False, mirror_y=False):
        self.trans = _place(cell, drawn, x, y, mirror_x=mirror_x, mirror_y=mirror_y)
        self.drawn = drawn
        self.box = self.trans * drawn.cell.dbbox()
        straps = [(port.name, self.trans * port.box) for port in drawn.ports if port.layer == "Metal1"]
        straps.sort(key=lambda item: item[1].left)
        self.straps = [box for _, box in straps]
        self.names = [name for name, _ in straps]
        self.gates = sorted((self.trans * port.box for port in drawn.ports if port.name == "G"),
                            key=lambda box: box.left)

    def strap(self, name):
        return [box for kind, box in zip(self.names, self.straps) if kind == name]

    def top(self):
        return max(box.top for box in self.straps)

    def bottom(self):
        return min(box.bottom for box in self.straps)


def _placed_at(cell, drawn, left, y, mirror_x=False, mirror_y=False):
    """Place a device by the left edge of its box."""
    box = drawn.cell.dbbox()
    x = left + box.right if mirror_x else left - box.left
    if mirror_y:
        y = y + box.top
    return Placed(cell, drawn, x, y, mirror_x=mirror_x, mirror_y=mirror_y)


def _gate_head(cell, device, side="top", left=None, right=None):
    """Contact every gate beyond the strap ends and join them on Metal1; return the Metal1 bar."""
    sign = 1 if side == "top" else -1
    edge = device.top() if side == "top" else device.bottom()

    def at(offset):
        return edge + sign * offset

    centres = [box.center().x for box in device.gates]
    reach = CONT / 2 + GATE_ENCLOSURE
    poly_left = min(min(box.left for box in device.gates), centres[0] - reach)
    poly_right = max(max(box.right for box in device.gates), centres[-1] + reach)
    for box, x in zip(device.gates, centres):
        start = box.top if side == "top" else box.bottom
        rect(cell, "GatPoly", box.left, start, box.right, at(GATE_POLY[1]))
        rect(cell, "Cont", x - CONT / 2, at(GATE_CONT[0]), x + CONT / 2, at(GATE_CONT[1]))
    rect(cell, "GatPoly", poly_left, at(GATE_POLY[0]), poly_right, at(GATE_POLY[1]))
    metal = CONT / 2 + GATE_METAL_ENCLOSURE
    bar_left = min(poly_left, centres[0] - metal)
    bar_right = max(poly_right, centres[-1] + metal)
    if left is not None:
        bar_left = min(bar_left, left)
    if right is not None:
        bar_right = max(bar_right, right)
    return rect(cell, "Metal1", bar_left, at(GATE_METAL[0]), bar_right, at(GATE_METAL[1]))


def _gate_foot(cell, gate, y):
    """Run one gate down to a contact centred at y, with a Metal1 pad for a via."""
    x = gate.center().x
    rect(cell, "GatPoly", gate.left, y - CONT / 2 - GATE_ENCLOSURE, gate.right, gate.bottom)
    rect(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    rect(cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    return x


def _pad(cell, x, y):
    """Widen a strap round a via to meet M1.d on narrow fingers."""
    rect(cell, "Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def _down(cell, strap, edge):
    """Run a strap on Metal1 down or up to a rail edge."""
    rect(cell, "Metal1", strap.left, min(strap.bottom, edge), strap.right, max(strap.top, edge))


def _snap(box, step=0.005):
    """Grow a box outwards to the grid."""
    return db.DBox(math.floor(round(box.left / step, 6)) * step, math.floor(round(box.bottom / step, 6)) * step,
                   math.ceil(round(box.right / step, 6)) * step, math.ceil(round(box.top / step, 6)) * step)


def _rise(cell, x, y, track, lower="Metal1", width=WIDTH):
    """Metal2 from a via at (x, y) to a via onto a Metal3 track."""
    if lower == "Metal1":
        via(cell, "Metal1", "Metal2", x, y)
    wire(cell, "Metal2", [(x, y), (x, track)], width)
    via(cell, "Metal2", "Metal3", x, track)


def draw(layout):
    cell = layout.create_cell(NAME)
    pins = {}

    # Place the output loads turned over in the left column, PLUS at the top
    output_load = rppd(layout, **LOAD)
    load_box = output_load.cell.dbbox()
    load_y = EDGE_LOAD + load_box.top
    loads = {}
    for index, net in enumerate(("OUTN", "OUTP")):
        x = EDGE_LOAD + load_box.right + index * (LOAD["w"] + LOAD_GAP)
        trans = _place(cell, output_load, x, load_y, rotation=2)
        loads[net] = (trans * output_load.port("MINUS").box, trans * output_load.port("PLUS").box)
    load_right = EDGE_LOAD + load_box.width() + LOAD["w"] + LOAD_GAP

    # Row C: the trickle stacks at both ends, the switch pairs under their trim units
    switch_y = SWITCH_Y
    trim_low = TRIM_LOW
    trim_high = trim_low + TRIM_PITCH
    rail_high = (trim_high + UNIT_FINGER + RAIL_GAP, trim_high + UNIT_FINGER + RAIL_GAP + RAIL)
    row_a = rail_high[1] + RAIL_GAP

    # Row A: tails and sinks under the npn block, with the npn block clear of their gates above
    row_b = row_a + NPN_CLEAR
    npn_left = load_right + EDGE_NPN
    device = npn(layout, nx=1)
    npn_box = device.cell.dbbox()
    column = [npn_left - npn_box.left + NPN_PITCH_X * index for index in range(3)]
    lower_row = row_b
    upper_row = row_b + NPN_PITCH_Y
    npns = {"Q1": (column[0], upper_row), "Q2": (column[0], lower_row), "Q5": (column[1], upper_row),
            "Q6": (column[1], lower_row), "Q4": (column[2], upper_row), "Q3": (column[2], lower_row)}
    for x, y in npns.values():
        _place(cell, device, x, y)
    npn_right = column[2] + npn_box.right
    npn_top = upper_row + npn_box.top

    # Fix the inner box of the ring from the latch in the top right corner
    latch_cell = latch.draw(layout)
    latch_box = latch_cell.cell.dbbox()
    latch_left = npn_right + LATCH_GAP
    inner_top = max(npn_top + EDGE_NPN, EDGE_LOAD + load_box.height() + EDGE_LOAD)
    latch_x = latch_left - latch_box.left
    latch_y = inner_top - EDGE_LATCH - latch_box.top
    latch_trans = _place(cell, latch_cell, latch_x, latch_y)
    latch_ports = {port.name: latch_trans * port.box for port in latch_cell.ports}
    inner = _snap(db.DBox(0, 0, latch_x + latch_box.right + EDGE_LATCH, inner_top))

    # Row A devices
    tail, cascode = nmos(layout, **TAIL), nmos(layout, **CASCODE)
    sink, pair = nmos(layout, **SINK), nmos(layout, **PAIR)
    stage_tail = nmos(layout, **STAGE_TAIL)
    cascode_box = cascode.cell.dbbox()
    drain_offset = cascode.port("D").box.center().x
    m3_left = column[0] - drain_offset
    m4_left = column[2] - drain_offset
    row = {}
    row["M3"] = _placed_at(cell, cascode, m3_left, row_a)
    row["M1"] = _placed_at(cell, tail, m3_left - TAIL_GAP - tail.cell.dbbox().width(), row_a)
    x = row["M3"].box.right + ROW_A_GAP
    for name, drawn, mirror in (("M5", sink, False), ("M9", pair, False), ("M11", stage_tail, False),
                                ("M10", pair, False), ("M6", sink, True)):
        row[name] = _placed_at(cell, drawn, x, row_a, mirror_x=mirror)
        x = row[name].box.right + ROW_A_GAP
    row["M4"] = _placed_at(cell, cascode, m4_left, row_a)
    row["M2"] = _placed_at(cell, tail, row["M4"].box.right + ROW_A_GAP / 2 + 0.1, row_a)
    if row["M6"].box.right + 0.3 > row["M4"].box.left or row["M2"].box.right > npn_right:
        raise RuntimeError("row A does not fit under the npn block")
    if row["M1"].box.left < COLUMN_X - 1e-6:
        raise RuntimeError("row A runs into the VSS spine")

    # Tie the supply sources of row A down to the upper trim rail
    for name in ("M1", "M2", "M5", "M6", "M11"):
        for strap in row[name].strap("S"):
            _down(cell, strap, rail_high[1])

    # Join each cascode's sources to its tail's drain on Metal2 low in the row
    tie_y = row_a + TIE_BAR
    for upper, lower in (("M3", "M1"), ("M4", "M2")):
        points = [box.center().x for box in row[upper].strap("S") + row[lower].strap("D")]
        for x in points:
            via(cell, "Metal1", "Metal2", x, tie_y)
        wire(cell, "Metal2", [(min(points), tie_y), (max(points), tie_y)], WIDTH)

    # Join the second stage sources to the stage tail drain as ST
    stage_y = row_a + STAGE_BAR
    points = [box.center().x for box in row["M9"].strap("S") + row["M10"].strap("S") + row["M11"].strap("D")]
    for x in points:
        via(cell, "Metal1", "Metal2", x, stage_y)
    wire(cell, "Metal2", [(min(points), stage_y), (max(points), stage_y)], WIDTH)

    # Contact the gates; VBC heads stretch away from the emitter risers
    head_y = row_a + 2.0 + (GATE_METAL[0] + GATE_METAL[1]) / 2
    heads = {}
    heads["M1"] = _gate_head(cell, row["M1"])
    heads["M3"] = _gate_head(cell, row["M3"], left=row["M3"].box.left - 0.01)
    heads["M4"] = _gate_head(cell, row["M4"], right=row["M4"].box.right + 0.01)
    heads["M5"] = _gate_head(cell, row["M5"], left=row["M5"].box.left + 0.07)
    heads["M6"] = _gate_head(cell, row["M6"], right=row["M6"].box.right - 0.07)
    for name in ("M9", "M10", "M11", "M2"):
        heads[name] = _gate_head(cell, row[name])

    # Take the bias heads up to their tracks below the npn block
    tracks = {net: lower_row + offset for net, offset in TRACK_BELOW.items()}
    bias_x = {"M1": heads["M1"].center().x, "M2": heads["M2"].center().x, "M11": heads["M11"].left + 0.2,
              "M5": heads["M5"].left + 0.145, "M6": heads["M6"].right - 0.145,
              "M3": heads["M3"].left + 0.145, "M4": heads["M4"].right - 0.145}
    for name, x in bias_x.items():
        net = "VBC" if name in ("M3", "M4") else "VBN"
        _rise(cell, x, heads[name].center().y, tracks[net])
    spans = {"VBN": [bias_x[name] for name in ("M1", "M2", "M5", "M6", "M11")], "VBC": [bias_x["M3"], bias_x["M4"]]}
    for net, xs in spans.items():
        pins[net] = wire(cell, "Metal3", [(min(xs), tracks[net]), (max(xs), tracks[net])], WIDTH)[0]

    # Run the emitters of each input pair down a Metal2 riser through both npn rows to its cascode
    emitter_y = row_a + 1.8
    for name, x in (("M3", column[0]), ("M4", column[2])):
        via(cell, "Metal1", "Metal2", x, emitter_y)
        wire(cell, "Metal2", [(x, emitter_y), (x, upper_row)], WIDTH)

    # Join FP from the sink drain to the pair gate, FN likewise, on Metal2
    fp_x = row["M5"].strap("D")[0].center().x
    fn_x = row["M6"].strap("D")[0].center().x
    m9_gate = row["M9"].gates[0].center().x
    m10_gate = row["M10"].strap("D")[0].center().x
    low_y = row_a + STRAP_LOW
    for x in (fp_x, fn_x):
        via(cell, "Metal1", "Metal2", x, low_y)
    via(cell, "Metal1", "Metal2", m9_gate, head_y)
    via(cell, "Metal1", "Metal2", m10_gate, head_y)
    wire(cell, "Metal2", [(fp_x, low_y), (fp_x, head_y), (m9_gate, head_y)], WIDTH)
    follower_x = column[1] + FOLLOWER_EXIT
    wire(cell, "Metal2", [(fn_x, low_y), (fn_x, head_y), (follower_x, head_y), (follower_x, lower_row)], WIDTH)

    # Bring FP from the upper follower on Metal4 over the block to its sink, and on down to row C
    fp_top = (column[1] - 0.3, upper_row)
    stack(cell, "Metal2", "Metal4", *fp_top)
    fp_land = row_a + 1.2
    stack(cell, "Metal2", "Metal4", fp_x, fp_land)
    fn_land = row_a + 1.9
    stack(cell, "Metal2", "Metal4", fn_x, fn_land)
    for x in (column[0], column[2]):
        stack(cell, "Metal2", "Metal4", x, emitter_y)

    # Take the pair drains out on Metal3 lanes, LN low and LP above it
    lanes = {"LN": (row_a + LANE_LN, row["M9"].strap("D")[0].center().x),
             "LP": (row_a + LANE_LP, row["M10"].strap("D")[0].center().x)}
    for net, (y, x) in lanes.items():
        stack(cell, "Metal1", "Metal3", x, y)

    # Row B: trim units, MU4 below, the others turned over above, gates facing across the VBT band
    units = {}
    units[4] = _placed_at(cell, nmos(layout, w=UNIT_FINGER * 16, l=UNIT_LENGTH, ng=16), COLUMN_X, trim_low)
    x = COLUMN_X
    for bit in UPPER_UNITS:
        ng = UNIT_FINGERS[bit]
        unit = nmos(layout, w=UNIT_FINGER * ng, l=UNIT_LENGTH, ng=ng)
        units[bit] = Placed(cell, unit, x - unit.cell.dbbox().left, trim_high + UNIT_FINGER, mirror_y=True)
        x = units[bit].box.right + TRIM_GAP
    trim_right = max(item.box.right for item in units.values())
    bars = [_gate_head(cell, units[4], "top")]
    bars += [_gate_head(cell, units[bit], "bottom") for bit in UPPER_UNITS]
    band = bound(bars)
    pins["VBT"] = rect(cell, "Metal1", band.left, band.bottom, band.right, band.top)

    # Tie the unit sources to the rails and the rails to the spine
    for strap in units[4].strap("S"):
        _down(cell, strap, RAIL_LOW[1])
    for bit in UPPER_UNITS:
        for strap in units[bit].strap("S"):
            _down(cell, strap, rail_high[0])
    rect(cell, "Metal1", SPINE[0], RAIL_LOW[0], units[4].box.right, RAIL_LOW[1])
    rect(cell, "Metal1", SPINE[0], rail_high[0], trim_right, rail_high[1])
    rect(cell, "Metal1", SPINE[0], -0.1, SPINE[1], rail_high[1])

    # Gather each unit's drains on a Metal3 bar
    unit_bars = {}
    for bit, item in units.items():
        drains = item.strap("D")
        y = drains[0].center().y
        for strap in drains:
            _pad(cell, strap.center().x, y)
            stack(cell, "Metal1", "Metal3", strap.center().x, y)
        unit_bars[bit] = (y, item.box.left + 0.3, item.box.right - 0.3)
        wire(cell, "Metal3", [(item.box.left + 0.3, y), (item.box.right - 0.3, y)], WIDTH)

    # Row C: the trickle stacks packed from the left edge, each drain jogging on Metal4 to its riser
    trickle = nmos_hv(layout, **TRICKLE)
    emitter = nmos_hv(layout, **EMITTER_TRICKLE)
    risers = {"EA": (column[0], emitter_y), "FP": (fp_x, fp_top[1]), "FN": (fn_x, fn_land), "EB": (column[2], emitter_y)}
    hv = []

    def trickle_at(left, mirror):
        item = _placed_at(cell, trickle, left, switch_y, mirror_x=mirror)
        hv.append(item)
        bar = _gate_head(cell, item)
        drain = item.strap("D")[0]
        rect(cell, "Metal1", min(bar.left, drain.left), bar.bottom, max(bar.right, drain.right), bar.top)
        rect(cell, "Metal1", drain.left, drain.top, drain.right, bar.bottom)
        for strap in item.strap("S"):
            _down(cell, strap, -0.1)
        return item

    def lift(item, y=None):
        centre = item.strap("D")[0].center()
        if y is not None:
            centre = db.DPoint(centre.x, y)
        _pad(cell, centre.x, centre.y)
        stack(cell, "Metal1", "Metal4", centre.x, centre.y)
        return centre

    def emitter_stack(left, side):
        """Place an emitter trickle and its lower diode side by side, heads on one side, taps joined on Metal2."""
        upper = _placed_at(cell, emitter, left, switch_y)
        lower = _placed_at(cell, emitter, upper.box.right + TRICKLE_GAP, switch_y)
        hv.extend((upper, lower))
        for item in (upper, lower):
            bar = _gate_head(cell, item, side)
            drain = item.strap("D")[0]
            if side == "top":
                rect(cell, "Metal1", drain.left, drain.top, drain.right, bar.bottom)
            else:
                rect(cell, "Metal1", drain.left, bar.top, drain.right, drain.bottom)

        # Ground the lower sources away from the heads, on the low trim rail or on the ring
        for strap in lower.strap("S"):
            _down(cell, strap, RAIL_LOW[1] if side == "bottom" else -0.1)

        # Tie both upper sources to the lower drain over the upper drain on Metal2
        y = upper.strap("D")[0].center().y
        points = [box.center().x for box in upper.strap("S") + lower.strap("D")]
        for x in points:
            _pad(cell, x, y)
            via(cell, "Metal1", "Metal2", x, y)
        wire(cell, "Metal2", [(min(points), y), (max(points), y)], EMITTER_LINK)
        return upper, lower

    # Start M12 and M14 at the column edge, their heads below, as the low trim rail passes over them
    upper, lower = emitter_stack(COLUMN_X, "bottom")
    placed = {}
    left = lower.box.right + TRICKLE_GAP
    for net, mirror in (("FP", True), ("FN", False)):
        placed[net] = trickle_at(left, mirror)
        left = placed[net].box.right + TRICKLE_GAP
    for net, item in placed.items():
        centre = lift(item)
        x, top = risers[net]
        wire(cell, "Metal4", [(centre.x, centre.y), (x, centre.y), (x, top)], WIDTH)

    # Lift EA from the M12 head, clear of the EAT link across its drain
    centre = lift(upper, upper.bottom() - GATE_METAL_HEIGHT)
    x, top = risers["EA"]
    wire(cell, "Metal4", [(centre.x, centre.y), (x, centre.y), (x, top)], WIDTH)
    wire(cell, "Metal4", [fp_top, (fp_x, fp_top[1])], WIDTH)

    # Row C: the switch pairs, MP turned over so that it shares its source with MN, each under its unit
    sources = {3: None, 4: None, 2: None, 1: None, 0: None, 5: None}
    start = max(item.box.right for item in hv) + 0.1
    outputs = {"OUTP": [], "OUTN": []}
    track = {"OUTP": switch_y + TRACK_OUTP, "OUTN": switch_y + TRACK_OUTN}
    avoid = [strap.center().x for strap in units[4].strap("D")]
    gate_pins = {}
    vdd_gate = None
    for bit in (3, 4, 2, 1, 0, 5):
        width = 0.6 if bit == 4 else 0.3
        switch = nmos_hv(layout, w=width, l=SWITCH_LENGTH, ng=1)
        source = switch.port("S").box.center().x
        size = switch.cell.dbbox()
        lo, hi = (units[bit].box.left + 0.5, units[bit].box.right - 0.5)

        # Pick the first source position past the last pair that lands on the unit and misses the MU4 drains
        x = max(start + (size.right - source) + 0.05 if bit != 5 else start + source - size.left, lo)
        while any(abs(x - drain) < 0.6 for drain in avoid) and bit != 5:
            x += 0.05
        if x > hi:
            raise RuntimeError(f"switch pair {bit} misses its trim unit")
        members = []
        if bit < 5:
            members.append(("MP", Placed(cell, switch, x + source, switch_y, mirror_x=True)))
        members.append(("MN", Placed(cell, switch, x - source, switch_y)))
        for kind, item in members:
            hv.append(item)
            gate = item.gates[0]
            gx = _gate_foot(cell, gate, switch_y - GATE_CONTACT)
            if bit < 5:
                name = f"T{bit}" if kind == "MP" else f"TB{bit}"
                via(cell, "Metal1", "Metal2", gx, switch_y - GATE_CONTACT)
                gate_pins[name] = wire(cell, "Metal2", [(gx, switch_y - GATE_CONTACT), (gx, WIDTH / 2 - RING_WIDTH)], WIDTH)[0]
            else:
                # Lead the MN5 gate out under the row before lifting it, clear of its strap pads
                via(cell, "Metal1", "Metal2", gx, switch_y - GATE_CONTACT)
                vdd_gate = (gx + VDD_GATE_SHIFT, VDD_GATE_Y)
                wire(cell, "Metal2", [(gx, switch_y - GATE_CONTACT), (gx, VDD_GATE_Y), vdd_gate], WIDTH)
            drain = item.strap("D")[0]
            centre = drain.center()
            _pad(cell, centre.x, centre.y)
            net = "OUTP" if kind == "MP" else "OUTN"
            _rise(cell, centre.x, centre.y, track[net])
            outputs[net].append(centre.x)
        strap = members[0][1].strap("S")[0]
        _pad(cell, x, strap.center().y)
        via(cell, "Metal1", "Metal2", x, strap.center().y)
        y = unit_bars[bit][0]
        wire(cell, "Metal2", [(x, strap.center().y), (x, y)], WIDTH)
        via(cell, "Metal2", "Metal3", x, y)
        sources[bit] = x
        start = max(item.box.right for _, item in members) + 0.1

    # Place M13 and M15 last with their heads on top, and bring EB over on a Metal4 jog above the switch row
    upper, _ = emitter_stack(start, "top")
    centre = lift(upper, upper.top() + GATE_METAL_HEIGHT)
    riser_x, riser_top = risers["EB"]
    wire(cell, "Metal4", [(centre.x, centre.y), (centre.x, EB_JOG), (riser_x, EB_JOG), (riser_x, riser_top)], WIDTH)

    # Cover all sg13_hv_nmos devices of row C with one ThickGateOx box
    oxide = bound([item.box for item in hv])
    foot = switch_y - GATE_CONTACT - CONT / 2 - GATE_ENCLOSURE
    rect(cell, "ThickGateOx", oxide.left, min(oxide.bottom, foot - 0.02), oxide.right, oxide.top)

    # Run the output tracks of row C from the load heads to the switches
    for net, (minus, _) in loads.items():
        centre = minus.center()
        _rise(cell, centre.x, centre.y, track[net])
        outputs[net].append(centre.x)
    for net, xs in outputs.items():
        xs.append(TRUNK_OUTN if net == "OUTN" else TRUNK_OUTP)
        wire(cell, "Metal3", [(min(xs), track[net]), (max(xs), track[net])], WIDTH)

    # npn block: collectors up, bases down, onto Metal3 tracks
    above = {net: upper_row + offset for net, offset in TRACK_ABOVE.items()}
    middle = {net: lower_row + offset for net, offset in TRACK_MIDDLE.items()}
    spans = {"above": {net: [] for net in above}, "middle": {net: [] for net in middle}, "below": {"OUTN": []}}
    for name, net in (("Q1", "OUTN"), ("Q5", "VDDA"), ("Q4", "OUTN")):
        x, y = npns[name]
        _rise(cell, x + PIN_OFFSET, y + PIN_Y, above[net])
        spans["above"][net].append(x + PIN_OFFSET)
    for name, net in (("Q2", "OUTP"), ("Q6", "VDDA"), ("Q3", "OUTP")):
        x, y = npns[name]
        _rise(cell, x + PIN_OFFSET, y + PIN_Y, middle[net])
        spans["middle"][net].append(x + PIN_OFFSET)
    x, y = npns["Q5"]
    _rise(cell, x - PIN_OFFSET, y - PIN_Y, middle["OUTP"])
    spans["middle"]["OUTP"].append(x - PIN_OFFSET)
    x, y = npns["Q6"]
    _rise(cell, x - PIN_OFFSET, y - PIN_Y, tracks["OUTN"])
    spans["below"]["OUTN"].append(x - PIN_OFFSET)

    # Lead the input bases out on short Metal2 stubs for their pins
    for name, net in (("Q1", "VINP"), ("Q2", "VTP"), ("Q3", "VINN"), ("Q4", "VTN")):
        x, y = npns[name]
        x, y = x - PIN_OFFSET, y - PIN_Y
        via(cell, "Metal1", "Metal2", x, y)
        pins[net] = wire(cell, "Metal2", [(x, y), (x - 0.6, y)], WIDTH)[0]

    # Join the load heads: VDDA down the column between the loads, OUTN and OUTP trunks on Metal4
    for net, (_, plus) in loads.items():
        centre = plus.center()
        _rise(cell, centre.x, centre.y, above["VDDA"])
        spans["above"]["VDDA"].append(centre.x)
    via(cell, "Metal2", "Metal3", VDDA_RISER, above["VDDA"])
    wire(cell, "Metal2", [(VDDA_RISER, above["VDDA"]), (VDDA_RISER, middle["VDDA"])], WIDTH)
    via(cell, "Metal2", "Metal3", VDDA_RISER, middle["VDDA"])
    spans["middle"]["VDDA"].append(VDDA_RISER)
    spans["above"]["OUTN"].append(TRUNK_OUTN)
    spans["below"]["OUTN"].append(TRUNK_OUTN)
    spans["middle"]["OUTP"].append(TRUNK_OUTP)
    levels = {"above": above, "middle": middle, "below": {"OUTN": tracks["OUTN"]}}
    for level, nets in spans.items():
        for net, xs in nets.items():
            y = levels[level][net]
            box = wire(cell, "Metal3", [(min(xs), y), (max(xs), y)], WIDTH)[0]
            if net == "VDDA" and level == "above":
                pins["VDDA"] = box
    for x, top, bottom, net in ((TRUNK_OUTN, above["OUTN"], track["OUTN"], "OUTN"),
                                (TRUNK_OUTP, middle["OUTP"], track["OUTP"], "OUTP")):
        ys = [top, bottom] + ([tracks["OUTN"]] if net == "OUTN" else [])
        for y in ys:
            via(cell, "Metal3", "Metal4", x, y)
        wire(cell, "Metal4", [(x, top), (x, bottom)], WIDTH)

    # Place the latch loads on their sides under the latch, MINUS to the left
    latch_load = rppd(layout, **LATCH_LOAD)
    r_box = latch_load.cell.dbbox()
    r_trans = {}
    r_y = trim_low + 0.1
    left = trim_right + 0.45
    for net, rotation, y in (("LN", 1, r_y - r_box.left), ("LP", 3, r_y + LATCH_LOAD_PITCH + r_box.right)):
        x = left + r_box.top if rotation == 1 else left - r_box.bottom
        trans = _place(cell, latch_load, x, y, rotation=rotation)
        r_trans[net] = (trans * latch_load.port("MINUS").box, trans * latch_load.port("PLUS").box)

    # Run the lanes right under the latch to its inputs and down to the load heads
    inputs = {"LP": latch_ports["INP"].center(), "LN": latch_ports["INN"].center()}
    for net, (y, x) in lanes.items():
        minus = r_trans[net][0].center()
        wire(cell, "Metal3", [(x, y), (minus.x, y), (minus.x, minus.y)], WIDTH)
        stack(cell, "Metal1", "Metal3", minus.x, minus.y)
    for net, point in inputs.items():
        via(cell, "Metal3", "Metal4", point.x, lanes[net][0])
        via(cell, "Metal3", "Metal4", point.x, point.y)
        wire(cell, "Metal4", [(point.x, lanes[net][0]), (point.x, point.y)], WIDTH)

    # Feed VDD from the side of the latch's pmos ring down Metal4 to the load heads and the MN5 gate
    rail = latch_ports["VDD"]
    vdd_x = latch_x + latch_box.right - 0.39
    vdd_y = rail.top + 1.5
    stack(cell, "Metal1", "Metal4", vdd_x, vdd_y)
    pins["VDD"] = db.DBox(vdd_x - 0.195, vdd_y - 0.195, vdd_x + 0.195, vdd_y + 0.195)
    stack(cell, "Metal2", "Metal4", *vdd_gate)
    wire(cell, "Metal4", [(vdd_x, vdd_y), (vdd_x, vdd_gate[1]), vdd_gate], WIDTH)
    for net, (_, plus) in r_trans.items():
        centre = plus.center()
        x = centre.x

        # LN passes down over the PLUS head of the LP load, so that head leaves on Metal2 first
        if net == "LP":
            x = centre.x + VDD_DETOUR
            via(cell, "Metal1", "Metal2", centre.x, centre.y)
            wire(cell, "Metal2", [(centre.x, centre.y), (x, centre.y)], WIDTH)
            stack(cell, "Metal2", "Metal4", x, centre.y)
        else:
            stack(cell, "Metal1", "Metal4", x, centre.y)
        wire(cell, "Metal4", [(x, centre.y), (vdd_x, centre.y)], WIDTH)

    # Tie the latch's nmos ring to the right side of the outer ring
    ground = latch_ports["VSS"]
    rect(cell, "Metal1", ground.right - 0.3, ground.bottom + 1.0, inner.right + 0.1, ground.bottom + 1.5)

    # Ring the whole slice
    _place(cell, ring(layout, inner, name="ring_slice"), 0, 0)

    for name in ("CLK", "Q", "QB"):
        pins[name] = latch_ports[name]
    pins.update(gate_pins)
    pins["VSS"] = db.DBox(inner.left - RING_WIDTH, inner.bottom - RING_WIDTH, inner.right + RING_WIDTH, inner.bottom)

    # Label every port in the top cell
    ports = []
    metals = {"VSS": "Metal1", "VBN": "Metal3", "VBC": "Metal3", "VBT": "Metal1", "VDDA": "Metal3",
              "CLK": "Metal3", "Q": "Metal3", "QB": "Metal3", "VDD": "Metal3"}
    for name in PORTS:
        box = pins[name]
        metal = metals.get(name, "Metal2")
        x = box.center().x if name != "VSS" else box.left + RING_WIDTH
        y = box.center().y if name != "VSS" else box.bottom + RING_WIDTH / 2
        if name.startswith("T"):
            y = box.bottom + 0.15
        label(cell, f"{metal}.text", name, x, y)
        ports.append(Port(name, metal, box))
    return Drawn(cell, ports)
