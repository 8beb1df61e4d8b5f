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
PAIR = {"w": 4.0, "l": 0.26, "ng": 2}
STAGE_TAIL = {"w": 4.0, "l": 0.5, "ng": 2}
UNIT_LENGTH = 2.0
UNIT_FINGER = 0.35
SWITCH_LENGTH = 0.45

# Floor plan in um: npn row on y = 0, output tracks above, loads and switches above them, trim units on top,
# tails below the row, second stage below the tails, latch loads and latch to the right of the second stage
NPN_PITCH = 5.8
NPN_ORDER = ("Q5", "Q1", "Q2", "Q3", "Q4", "Q6")
TRACKS = {"OUTP": 5.2, "OUTN": 6.0, "VDDA": 6.8}
BASE_PIN = -5.0
BASE_EXIT = 1.6
WIDTH = 0.3
UPPER_RING = 8.0
TAIL_TOP = -6.5
STAGE_TOP = -15.4
LANE_LP = -21.2
LANE_LN = -22.0
LOAD_PITCH = 3.0
SWITCH_START = 6.6
SWITCH_GAP = 0.6
PAIR_GAP = 1.2
TRIM_GAP = 1.0
TRIM_TRACK_PITCH = 0.8

# Clearance between resistor or MOS shapes and their guard ring, generous against the SalBlock and nSD rules
GROUP_GAP = 1.0

# Gate head beyond the strap ends: contact row clear of Cnt.e and M1.b
GATE_CONT = (0.25, 0.41)
GATE_POLY = (0.18, 0.48)
GATE_METAL = (0.20, 0.46)
GATE_ENCLOSURE = 0.07
GATE_METAL_ENCLOSURE = 0.05
CONT = 0.16

# Rows of the cascoded tails: the join bar of the cascode sources above the tail gate head
CASCODE_BAR = (2.70, 2.96)
CASCODE_LIFT = 3.16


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


def _gate_head(cell, device, side="top"):
    """Contact every gate beyond the strap ends and join them on Metal1; return the Metal1 bar."""
    sign = 1 if side == "top" else -1
    edge = device.top() if side == "top" else device.bottom()

    def at(offset):
        return edge + sign * offset

    centres = [box.center().x for box in device.gates]
    reach = CONT / 2 + GATE_ENCLOSURE
    left = min(min(box.left for box in device.gates), centres[0] - reach)
    right = max(max(box.right for box in device.gates), centres[-1] + reach)
    for box, x in zip(device.gates, centres):
        start = box.top if side == "top" else box.bottom
        rect(cell, "GatPoly", box.left, start, box.right, at(GATE_POLY[1]))
        rect(cell, "Cont", x - CONT / 2, at(GATE_CONT[0]), x + CONT / 2, at(GATE_CONT[1]))
    rect(cell, "GatPoly", left, at(GATE_POLY[0]), right, at(GATE_POLY[1]))
    metal = CONT / 2 + GATE_METAL_ENCLOSURE
    return rect(cell, "Metal1", min(left, centres[0] - metal), at(GATE_METAL[0]),
                max(right, centres[-1] + metal), at(GATE_METAL[1]))


def _to_ring(cell, strap, edge):
    """Run a source strap on Metal1 to a ring edge."""
    rect(cell, "Metal1", strap.left, min(strap.bottom, edge), strap.right, max(strap.top, edge))


def _snap(box, step=0.005):
    """Grow a box outwards to the grid."""
    return db.DBox(math.floor(round(box.left / step, 6)) * step, math.floor(round(box.bottom / step, 6)) * step,
                   math.ceil(round(box.right / step, 6)) * step, math.ceil(round(box.top / step, 6)) * step)


def _group_ring(layout, cell, boxes, name):
    inner = _snap(bound(boxes).enlarged(GROUP_GAP))
    _place(cell, ring(layout, inner, name=name), 0, 0)
    return inner


def _join_rings(cell, lower, upper, x):
    """Metal1 strap from the top of one ring to the bottom of the next."""
    wire(cell, "Metal1", [(x, lower.top + RING_WIDTH - 0.1), (x, upper.bottom - RING_WIDTH + 0.1)], 1.0)


def _join_sides(cell, left, right, y):
    """Metal1 strap from the right side of one ring to the left side of the next."""
    wire(cell, "Metal1", [(left.right + RING_WIDTH - 0.1, y), (right.left - RING_WIDTH + 0.1, y)], 1.0)


def _pad(cell, strap):
    """Widen a short strap round its via to meet M1.d on narrow fingers."""
    centre = strap.center()
    rect(cell, "Metal1", min(strap.left, centre.x - 0.145), centre.y - 0.16, max(strap.right, centre.x + 0.145),
         centre.y + 0.16)


def _drop(cell, x, y, track, width=WIDTH):
    """Metal2 from a Metal1 point to a Metal3 track."""
    via(cell, "Metal1", "Metal2", x, y)
    wire(cell, "Metal2", [(x, y), (x, track)], width)
    via(cell, "Metal2", "Metal3", x, track)


def draw(layout):
    cell = layout.create_cell(NAME)
    pins = {}
    spans = {net: [] for net in TRACKS}

    # Place the npn row Q5 Q1 Q2 Q3 Q4 Q6 with shared substrate ties
    device = npn(layout, nx=1)
    centres = {name: NPN_PITCH * index for index, name in enumerate(NPN_ORDER)}
    for x in centres.values():
        _place(cell, device, x, 0)
    extent = device.cell.dbbox()
    npn_inner = db.DBox(extent.left, extent.bottom, centres["Q6"] + extent.right, extent.top).enlarged(ring_spacing())
    _place(cell, ring(layout, npn_inner, name="ring_npn"), 0, 0)

    # Join each pair's emitters on Metal2
    emitter = device.port("E").box
    for first, second in (("Q1", "Q2"), ("Q3", "Q4")):
        rect(cell, "Metal2", centres[first] + emitter.right, emitter.bottom, centres[second] + emitter.left, emitter.top)

    # Drop the collectors on Metal2 to their tracks
    collector = device.port("C").box
    collector_y = collector.top - 0.01 - 0.095
    for name, net in (("Q1", "OUTN"), ("Q4", "OUTN"), ("Q2", "OUTP"), ("Q3", "OUTP"), ("Q5", "VDDA"), ("Q6", "VDDA")):
        x = centres[name]
        via(cell, "Metal1", "Metal2", x, collector_y)
        wire(cell, "Metal2", [(x, collector_y), (x, TRACKS[net])], WIDTH)
        via(cell, "Metal2", "Metal3", x, TRACKS[net])
        spans[net].append(x)

    # Bring the input bases down to their pins below the ring
    base = device.port("B").box
    base_y = base.bottom + 0.01 + 0.095
    for name, net in zip(("Q1", "Q2", "Q3", "Q4"), ("VINP", "VTP", "VINN", "VTN")):
        x = centres[name]
        via(cell, "Metal1", "Metal2", x, base_y)
        pins[net] = wire(cell, "Metal2", [(x, base_y), (x, BASE_PIN)], WIDTH)[0]

    # Lead the follower bases out sideways on Metal1 and up to the output tracks
    base_mid = base.center().y
    for name, net, side in (("Q5", "OUTP", -1), ("Q6", "OUTN", 1)):
        x = centres[name] + side * BASE_EXIT
        rect(cell, "Metal1", min(x - 0.145, centres[name]), base.bottom, max(x + 0.145, centres[name]), base.top)
        via(cell, "Metal1", "Metal2", x, base_mid)
        wire(cell, "Metal2", [(x, base_mid), (x, TRACKS[net])], WIDTH)
        via(cell, "Metal2", "Metal3", x, TRACKS[net])
        spans[net].append(x)

    # Lift the follower emitters onto Metal3
    for name in ("Q5", "Q6"):
        stack(cell, "Metal2", "Metal3", centres[name], 0)

    # Place the cascoded tails under each input pair, the sinks and trickles outside them
    tail, cascode = nmos(layout, **TAIL), nmos(layout, **CASCODE)
    sink, trickle = nmos(layout, **SINK), nmos_hv(layout, **TRICKLE)
    column_bottom = TAIL_TOP - GROUP_GAP - CASCODE_LIFT - 2.0 - GATE_POLY[1]
    tail_box, cascode_box = tail.cell.dbbox(), cascode.cell.dbbox()
    columns = {}
    for emitter_net, first, second, tail_name in (("EA", "Q1", "Q2", "M1"), ("EB", "Q3", "Q4", "M2")):
        x = (centres[first] + centres[second]) / 2
        lower = Placed(cell, tail, x - tail_box.center().x, column_bottom)
        upper = Placed(cell, cascode, x - cascode_box.center().x, column_bottom + CASCODE_LIFT)
        columns[emitter_net] = (x, lower, upper)
    sinks = {"FP": Placed(cell, sink, centres["Q5"] + 2.6, column_bottom + 1.0, mirror_x=True),
             "FN": Placed(cell, sink, centres["Q6"] - 2.6, column_bottom + 1.0)}
    trickles = {"FP": Placed(cell, trickle, centres["Q5"] - 0.6, column_bottom + 1.7, mirror_x=True),
                "FN": Placed(cell, trickle, centres["Q6"] + 0.6, column_bottom + 1.7)}
    tail_devices = [item for x, lower, upper in columns.values() for item in (lower, upper)]
    tail_devices += list(sinks.values()) + list(trickles.values())
    tail_inner = _group_ring(layout, cell, [item.box for item in tail_devices], "ring_tail")

    # Contact the tail and sink gates and join them as VBN, the cascode gates as VBC
    vbn_bars, vbc_bars = [], []
    for x, lower, upper in columns.values():
        vbn_bars.append(_gate_head(cell, lower))
        vbc_bars.append(_gate_head(cell, upper))
    for item in sinks.values():
        vbn_bars.append(_gate_head(cell, item))
    vbn = bound(vbn_bars)
    pins["VBN"] = rect(cell, "Metal1", vbn.left, vbn.bottom, vbn.right, vbn.top)
    vbc = bound(vbc_bars)
    pins["VBC"] = rect(cell, "Metal1", vbc.left, vbc.bottom, vbc.right, vbc.top)

    # Tie the tail, sink and trickle sources to the ring
    for item in [lower for x, lower, upper in columns.values()] + list(sinks.values()) + list(trickles.values()):
        for strap in item.strap("S"):
            _to_ring(cell, strap, tail_inner.bottom - 0.1)

    # Join each cascode's sources below it and take them down to its tail drain on Metal2
    for emitter_net, (x, lower, upper) in columns.items():
        sources = upper.strap("S")
        bar = rect(cell, "Metal1", min(box.left for box in sources), column_bottom + CASCODE_BAR[0],
                   max(box.right for box in sources), column_bottom + CASCODE_BAR[1])
        for strap in sources:
            rect(cell, "Metal1", strap.left, bar.bottom, strap.right, strap.bottom)
        drain = lower.strap("D")[0]
        via(cell, "Metal1", "Metal2", drain.center().x, drain.center().y)
        via(cell, "Metal1", "Metal2", drain.center().x, bar.center().y)
        wire(cell, "Metal2", [(drain.center().x, drain.center().y), (drain.center().x, bar.center().y)], 0.2)

        # Run the emitters on Metal3 straight down to the cascode drain
        top = upper.strap("D")[0]
        y = top.center().y
        stack(cell, "Metal2", "Metal3", x, 0)
        stack(cell, "Metal1", "Metal3", top.center().x, y)
        wire(cell, "Metal3", [(x, 0), (x, y), (top.center().x, y)], WIDTH)

    # Tie each trickle's gate to its drain and take the follower nodes down on Metal3
    follower_x = {"FP": centres["Q5"], "FN": centres["Q6"]}
    follower_points = {net: [] for net in follower_x}
    for net, item in trickles.items():
        bar = _gate_head(cell, item)
        drain = item.strap("D")[0]
        rect(cell, "Metal1", min(bar.left, drain.left), bar.bottom, max(bar.right, drain.right), bar.top)
        rect(cell, "Metal1", drain.left, drain.top, drain.right, bar.bottom)
        follower_points[net].append((drain.center().x, bar.center().y))
    for net, item in sinks.items():
        drain = item.strap("D")[0]
        follower_points[net].append((drain.center().x, drain.center().y))

    # Cover each trickle with one thick oxide box clear of the thin devices
    for item in trickles.values():
        rect(cell, "ThickGateOx", item.box.left, item.box.bottom, item.box.right, item.box.top)

    # Place the second stage below the tails, each pair device under its follower
    pair, stage_tail = nmos(layout, **PAIR), nmos(layout, **STAGE_TAIL)
    stage_bottom = STAGE_TOP - GROUP_GAP - GATE_POLY[1] - 2.0
    pair_centre = (pair.port("G").box.left + [port.box for port in pair.ports if port.name == "G"][-1].right) / 2
    stage = {"FP": Placed(cell, pair, follower_x["FP"] - pair_centre, stage_bottom),
             "FN": Placed(cell, pair, follower_x["FN"] - pair_centre, stage_bottom)}
    middle = (centres["Q5"] + centres["Q6"]) / 2
    stage_tail_placed = Placed(cell, stage_tail, middle - stage_tail.cell.dbbox().center().x, stage_bottom)
    stage_devices = list(stage.values()) + [stage_tail_placed]
    stage_inner = _group_ring(layout, cell, [item.box for item in stage_devices], "ring_stage")

    # Contact the pair gates from the followers, the stage tail gate from VBN
    for net, item in stage.items():
        bar = _gate_head(cell, item)
        x = follower_x[net]
        stack(cell, "Metal1", "Metal3", x, bar.center().y)
        points = [(x, 0), (x, bar.center().y)]
        wire(cell, "Metal3", points, WIDTH)
        for px, py in follower_points[net]:
            stack(cell, "Metal1", "Metal3", px, py)
            wire(cell, "Metal3", [(px, py), (x, py)], WIDTH)
    bar = _gate_head(cell, stage_tail_placed)
    via(cell, "Metal1", "Metal2", middle, bar.center().y)
    via(cell, "Metal1", "Metal2", middle, vbn.center().y)
    wire(cell, "Metal2", [(middle, bar.center().y), (middle, vbn.center().y)], WIDTH)

    # Join the pair sources and the stage tail drain on Metal2 as ST
    source_y = stage_bottom + 0.5
    tees = [box.center().x for item in stage.values() for box in item.strap("S")]
    tees += [box.center().x for box in stage_tail_placed.strap("D")]
    for x in tees:
        via(cell, "Metal1", "Metal2", x, source_y)
    wire(cell, "Metal2", [(min(tees), source_y), (max(tees), source_y)], WIDTH)
    for strap in stage_tail_placed.strap("S"):
        _to_ring(cell, strap, stage_inner.bottom - 0.1)

    # Run the pair drains down to the latch lanes on Metal3, LN from the FP side
    lanes = {"LN": (LANE_LN, []), "LP": (LANE_LP, [])}
    for net, lane in (("FP", "LN"), ("FN", "LP")):
        drain = stage[net].strap("D")[0]
        x, y = drain.center().x, stage_bottom + 1.5
        stack(cell, "Metal1", "Metal3", x, y)
        wire(cell, "Metal3", [(x, y), (x, lanes[lane][0])], WIDTH)
        lanes[lane][1].append(x)

    # Place the latch loads turned over, MINUS down to the lanes and PLUS up to VDD
    load = rppd(layout, **LATCH_LOAD)
    load_box = load.cell.dbbox()
    load_left = stage_inner.right + RING_WIDTH + 3.0 + GROUP_GAP
    latch_loads = {}
    for index, net in enumerate(("LP", "LN")):
        x = load_left + index * 2.0 + load_box.right
        trans = _place(cell, load, x, stage_inner.top - GROUP_GAP - 1.5, rotation=2)
        latch_loads[net] = (trans * load.port("MINUS").box, trans * load.port("PLUS").box, trans * load_box)
    load_inner = _group_ring(layout, cell, [item[2] for item in latch_loads.values()], "ring_latch_load")
    for net, (minus, plus, _) in latch_loads.items():
        x = minus.center().x
        _drop(cell, x, minus.center().y, lanes[net][0])
        lanes[net][1].append(x)

    # Place the latch beside the loads with its input pads above the lanes
    latch_cell = latch.draw(layout)
    latch_box = latch_cell.cell.dbbox()
    latch_x = load_inner.right + RING_WIDTH + 2.0 - latch_box.left
    latch_y = LANE_LP + 1.0 - latch_box.bottom
    latch_trans = _place(cell, latch_cell, latch_x, latch_y)
    latch_ports = {port.name: (latch_trans * port.box, port.layer) for port in latch_cell.ports}
    for port, net in (("INP", "LP"), ("INN", "LN")):
        box = latch_ports[port][0]
        x = box.center().x
        wire(cell, "Metal3", [(x, box.center().y), (x, lanes[net][0])], WIDTH)
        lanes[net][1].append(x)
    for net, (y, xs) in lanes.items():
        wire(cell, "Metal3", [(min(xs), y), (max(xs), y)], WIDTH)
    for name in ("CLK", "Q", "QB"):
        pins[name] = latch_ports[name][0]

    # Feed VDD from the latch rail to the load heads
    rail = latch_ports["VDD"][0]
    rail_x = rail.left + 0.2
    via(cell, "Metal1", "Metal2", rail_x, rail.center().y)
    heads = [plus for _, plus, _ in latch_loads.values()]
    head_y = heads[0].center().y
    for head in heads:
        via(cell, "Metal1", "Metal2", head.center().x, head_y)
    wire(cell, "Metal2", [(heads[0].center().x, head_y), (rail_x, head_y), (rail_x, rail.center().y)], WIDTH)
    pins["VDD"] = db.DBox(rail_x - 0.15, rail.center().y - 0.15, rail_x + 0.15, rail.center().y + 0.15)

    # Tie the latch ring to the load ring below the latch
    ground = latch_ports["VSS"][0]
    floor = load_inner.bottom - RING_WIDTH / 2
    rect(cell, "Metal1", ground.left, floor - 0.5, ground.left + 1.0, ground.top)
    rect(cell, "Metal1", load_inner.left - 0.31, floor - 0.5, ground.left + 1.0, floor + 0.5)

    # Place the output loads on their sides to the left, above the output tracks
    output_load = rppd(layout, **LOAD)
    output_box = output_load.cell.dbbox()
    output_loads = {}
    load_right = npn_inner.left - RING_WIDTH - GROUP_GAP - 2.0
    for index, net in enumerate(("OUTN", "OUTP")):
        x = load_right - output_box.top + 1.5 * index
        y = UPPER_RING + RING_WIDTH + GROUP_GAP - output_box.left + LOAD_PITCH * index
        trans = _place(cell, output_load, x, y, rotation=3)
        output_loads[net] = (trans * output_load.port("MINUS").box, trans * output_load.port("PLUS").box,
                             trans * output_box)
    output_inner = _group_ring(layout, cell, [item[2] for item in output_loads.values()], "ring_load")
    for net, (minus, plus, _) in output_loads.items():
        for head, target in ((minus, net), (plus, "VDDA")):
            x = head.center().x
            _drop(cell, x, head.center().y, TRACKS[target])
            spans[target].append(x)

    # Place the trim switches in bit pairs above the npn ring, MN5 last
    switches = {}
    switch_x = npn_inner.left + SWITCH_START
    switch_y = UPPER_RING + RING_WIDTH + GROUP_GAP + 0.52
    for bit in range(6):
        width = 0.6 if bit == 4 else 0.3
        switch = nmos_hv(layout, w=width, l=SWITCH_LENGTH, ng=1)
        size = switch.cell.dbbox()
        members = []
        if bit < 5:
            members.append(("MP", Placed(cell, switch, switch_x + size.right, switch_y, mirror_x=True)))
            switch_x += size.width() + SWITCH_GAP
        members.append(("MN", Placed(cell, switch, switch_x - size.left, switch_y)))
        switch_x += size.width() + PAIR_GAP
        switches[bit] = members
    switch_devices = [item for members in switches.values() for _, item in members]
    switch_boxes = [item.box for item in switch_devices]
    switch_inner = _group_ring(layout, cell, switch_boxes, "ring_switch")
    oxide = bound(switch_boxes)
    rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # Contact the switch gates as the trim pins, MN5 from VDD
    sources = {}
    for bit, members in switches.items():
        for kind, item in members:
            bar = _gate_head(cell, item)
            if bit < 5:
                pins[f"T{bit}" if kind == "MP" else f"TB{bit}"] = bar
            else:
                vdd_gate, mn5_drain = bar, item.strap("D")[0]
            drain = item.strap("D")[0]
            _pad(cell, drain)
            net = "OUTP" if kind == "MP" else "OUTN"
            _drop(cell, drain.center().x, drain.center().y, TRACKS[net])
            spans[net].append(drain.center().x)
        straps = [item.strap("S")[0] for _, item in members]
        joined = bound(straps)
        rect(cell, "Metal1", joined.left, straps[0].bottom, joined.right, straps[0].top)
        _pad(cell, joined)
        sources[bit] = joined

    # Take VDD up the right side on Metal3 to MN5
    gate_x = mn5_drain.center().x + 0.6
    rect(cell, "Metal1", vdd_gate.left, vdd_gate.bottom, gate_x + 0.145, vdd_gate.top)
    riser = max(switch_inner.right, npn_inner.right) + RING_WIDTH + 1.5
    stack(cell, "Metal1", "Metal3", gate_x, vdd_gate.center().y)
    via(cell, "Metal2", "Metal3", riser, head_y)
    wire(cell, "Metal2", [(riser, head_y), (heads[0].center().x, head_y)], WIDTH)
    wire(cell, "Metal3", [(gate_x, vdd_gate.center().y), (riser, vdd_gate.center().y), (riser, head_y)], WIDTH)

    # Place the trim units in two rows, MU4 next to the switches, the rest turned over above it
    trim_left = output_inner.left
    trim_bottom = max(switch_inner.top, output_inner.top) + 2 * RING_WIDTH + GROUP_GAP + 0.18 + 2.0
    big = nmos(layout, w=UNIT_FINGER * 16, l=UNIT_LENGTH, ng=16)
    lower = Placed(cell, big, trim_left + GROUP_GAP, trim_bottom)
    units = {4: lower}
    upper_y = trim_bottom + lower.top() + 2 * GATE_POLY[1] + 0.4
    x = trim_left + GROUP_GAP
    for bit, ng in ((3, 8), (2, 4), (1, 2), (0, 1), (5, 1)):
        device = nmos(layout, w=UNIT_FINGER * ng, l=UNIT_LENGTH, ng=ng)
        item = Placed(cell, device, x, upper_y + UNIT_FINGER, mirror_y=True)
        units[bit] = item
        x = item.box.right + TRIM_GAP
    trim_inner = _group_ring(layout, cell, [item.box for item in units.values()], "ring_trim")

    # Contact the unit gates and join them as VBT between the rows
    bars = [_gate_head(cell, lower, "top")] + [_gate_head(cell, item, "bottom") for bit, item in units.items() if bit != 4]
    band = bound(bars)
    pins["VBT"] = rect(cell, "Metal1", band.left, band.bottom, band.right, band.top)
    for strap in lower.strap("S"):
        _to_ring(cell, strap, trim_inner.bottom - 0.1)
    for bit, item in units.items():
        if bit != 4:
            for strap in item.strap("S"):
                _to_ring(cell, strap, trim_inner.top + 0.1)

    # Gather each unit's drains on a Metal2 bar and run them to the switch sources over Metal3 tracks
    track_base = switch_inner.top + RING_WIDTH + 0.6
    order = (4, 3, 2, 1, 0, 5)
    for rank, bit in enumerate(order):
        item = units[bit]
        drains = item.strap("D")
        y = drains[0].center().y
        for strap in drains:
            via(cell, "Metal1", "Metal2", strap.center().x, y)
        xs = [strap.center().x for strap in drains]
        wire(cell, "Metal2", [(min(xs), y), (max(xs), y)], WIDTH)
        track = track_base + TRIM_TRACK_PITCH * rank
        riser_x = xs[-1]
        stack(cell, "Metal2", "Metal3", riser_x, y)
        rect(cell, "Metal2", riser_x - 0.195, y - 0.195, riser_x + 0.195, y + 0.195)
        wire(cell, "Metal3", [(riser_x, y), (riser_x, track)], WIDTH)
        via(cell, "Metal2", "Metal3", riser_x, track)

        # Cross on a Metal2 track and drop on Metal3 to the joined switch sources
        source = sources[bit]
        target = source.center().x
        via(cell, "Metal2", "Metal3", target, track)
        wire(cell, "Metal2", [(riser_x, track), (target, track)], WIDTH)
        stack(cell, "Metal1", "Metal3", target, source.center().y)
        wire(cell, "Metal3", [(target, track), (target, source.center().y)], WIDTH)

    # Run the output and supply tracks on Metal3
    for net, xs in spans.items():
        box = wire(cell, "Metal3", [(min(xs), TRACKS[net]), (max(xs), TRACKS[net])], WIDTH)[0]
        if net == "VDDA":
            pins[net] = box

    # Strap the rings together on Metal1
    _join_rings(cell, tail_inner.enlarged(RING_WIDTH), npn_inner, middle)
    _join_rings(cell, stage_inner.enlarged(RING_WIDTH), tail_inner, middle + 3.0)
    _join_rings(cell, npn_inner.enlarged(RING_WIDTH), switch_inner, switch_inner.center().x)
    _join_rings(cell, switch_inner.enlarged(RING_WIDTH), trim_inner, switch_inner.center().x)
    _join_rings(cell, output_inner.enlarged(RING_WIDTH), trim_inner, output_inner.center().x)
    _join_sides(cell, stage_inner, load_inner, stage_inner.center().y)
    pins["VSS"] = db.DBox(npn_inner.left - RING_WIDTH, npn_inner.bottom - RING_WIDTH,
                          npn_inner.right + RING_WIDTH, npn_inner.bottom)

    # Label every port in the top cell
    ports = []
    metals = {"VSS": "Metal1", "VBN": "Metal1", "VBC": "Metal1", "VBT": "Metal1", "VDDA": "Metal3",
              "CLK": "Metal3", "Q": "Metal3", "QB": "Metal3", "VDD": "Metal2"}
    for name in PORTS:
        box = pins[name]
        metal = metals.get(name, "Metal1" if name.startswith("T") else "Metal2")
        x = box.center().x if name != "VSS" else box.left + RING_WIDTH
        y = box.center().y if name != "VSS" else box.bottom + RING_WIDTH / 2
        label(cell, f"{metal}.text", name, x, y)
        ports.append(Port(name, metal, box))
    return Drawn(cell, ports)
