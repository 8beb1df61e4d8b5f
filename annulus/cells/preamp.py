"""flash5 preamp core layout"""

import math

import klayout.db as db

from ..layout import Drawn, Port, label, rect
from ..prims.mos import nmos
from ..prims.npn import npn
from ..prims.rppd import rppd
from ..prims.tap import RING_WIDTH, ring, ring_spacing
from ..route import bound, stack, via, wire

NAME = "flash5_preamp"
PORTS = ("VINP", "VINN", "VTP", "VTN", "VBN", "OUTP", "OUTN", "VDDA", "VSS")

# Device sizes, as in xschem/flash5_preamp.sch
LOAD = {"w": 1.0, "l": 19.0, "b": 0}
TAIL = {"w": 4.0, "l": 0.5, "ng": 2}

# Floor plan in um: npn row on y = 0, collector buses above, loads above them, tails below
NPN_PITCH = 5.8
OUTP_BUS = 5.2
OUTN_BUS = 6.0
LOAD_TOP = 28.0
LOAD_PITCH = 3.0
TAIL_BOTTOM = -10.0
TAIL_PITCH = 3.0
BASE_PIN = -5.0
WIDTH = 0.3

# Clearance between resistor or MOS shapes and their guard ring, generous against the SalBlock and nSD rules
GROUP_GAP = 1.0

# Gate head of the tails: contact row above the channel, clear of Cnt.e and M1.b
GATE_CONT_BOTTOM = 0.25
GATE_POLY = (0.18, 0.48)
GATE_METAL = (0.20, 0.46)


def _place(cell, child, x, y, rotation=0):
    trans = db.DTrans(rotation, False, x, y)
    cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))
    return trans


def _join_rings(cell, lower, upper, x):
    """Metal1 strap from the top of one ring to the bottom of the next."""
    wire(cell, "Metal1", [(x, lower.top + 0.1), (x, upper.bottom - 0.1)], 1.0)


def draw(layout):
    cell = layout.create_cell(NAME)
    pins = {}

    # Place the npn row Q1 Q2 Q3 Q4 with shared substrate ties
    device = npn(layout, nx=1)
    centres = [NPN_PITCH * index for index in range(4)]
    for x in centres:
        _place(cell, device, x, 0)
    extent = device.cell.dbbox()
    npn_inner = db.DBox(extent.left, extent.bottom, centres[-1] + extent.right, extent.top).enlarged(ring_spacing())
    npn_ring = ring(layout, npn_inner, name="ring_npn")
    _place(cell, npn_ring, 0, 0)

    # Join each pair's emitters on Metal2
    emitter = device.port("E").box
    for first in (0, 2):
        rect(cell, "Metal2", centres[first] + emitter.right, emitter.bottom, centres[first + 1] + emitter.left, emitter.top)

    # Drop the collectors on Metal2 to their buses
    collector = device.port("C").box
    collector_y = collector.top - 0.01 - 0.095
    buses = {"OUTN": (OUTN_BUS, (0, 3)), "OUTP": (OUTP_BUS, (1, 2))}
    for net, (y, members) in buses.items():
        for index in members:
            x = centres[index]
            via(cell, "Metal1", "Metal2", x, collector_y)
            wire(cell, "Metal2", [(x, collector_y), (x, y)], WIDTH)
            via(cell, "Metal2", "Metal3", x, y)
        xs = [centres[index] for index in members]
        pins[net] = wire(cell, "Metal3", [(min(xs), y), (max(xs), y)], WIDTH)[0]

    # Bring the bases down to their pins below the ring
    base = device.port("B").box
    base_y = base.bottom + 0.01 + 0.095
    for index, net in enumerate(("VINP", "VTP", "VINN", "VTN")):
        x = centres[index]
        via(cell, "Metal1", "Metal2", x, base_y)
        pins[net] = wire(cell, "Metal2", [(x, base_y), (x, BASE_PIN)], WIDTH)[0]

    # Place the tails side by side under the middle of the row
    tail = nmos(layout, **TAIL)
    middle = (centres[0] + centres[-1]) / 2
    tail_box = tail.cell.dbbox()
    tail_xs = [middle - TAIL_PITCH / 2 - tail_box.center().x, middle + TAIL_PITCH / 2 - tail_box.center().x]
    for x in tail_xs:
        _place(cell, tail, x, TAIL_BOTTOM)
    tail_inner = bound([tail_box.moved(x, TAIL_BOTTOM) for x in tail_xs]).enlarged(GROUP_GAP)
    tail_inner = _snap(tail_inner)
    tail_ring = ring(layout, tail_inner, name="ring_tail")
    _place(cell, tail_ring, 0, 0)

    # Contact each tail's gates from above and join them as VBN
    channel_top = max(port.box.top for port in tail.ports if port.name == "D")
    gates = [port.box for port in tail.ports if port.name == "G"]
    gate_metal = []
    for x in tail_xs:
        left, right = min(box.left for box in gates) + x, max(box.right for box in gates) + x
        y0 = TAIL_BOTTOM + channel_top
        for box in gates:
            rect(cell, "GatPoly", box.left + x, box.top + TAIL_BOTTOM, box.right + x, y0 + GATE_POLY[1])
            centre = box.center().x + x
            rect(cell, "Cont", centre - 0.08, y0 + GATE_CONT_BOTTOM, centre + 0.08, y0 + GATE_CONT_BOTTOM + 0.16)
        rect(cell, "GatPoly", left, y0 + GATE_POLY[0], right, y0 + GATE_POLY[1])
        gate_metal.append(rect(cell, "Metal1", left, y0 + GATE_METAL[0], right, y0 + GATE_METAL[1]))
    joined = bound(gate_metal)
    pins["VBN"] = rect(cell, "Metal1", joined.left, joined.bottom, joined.right, joined.top)

    # Tie the tail sources to the ring
    for x in tail_xs:
        for port in tail.ports:
            if port.name == "S":
                box = port.box.moved(x, TAIL_BOTTOM)
                rect(cell, "Metal1", box.left, tail_inner.bottom - 0.1, box.right, box.bottom)

    # Run the emitters on Metal3 down to the tail drains
    drain = [port.box for port in tail.ports if port.name == "D"][0]
    for first, x in zip((0, 2), tail_xs):
        emitter_x = (centres[first] + centres[first + 1]) / 2
        drain_x, drain_y = drain.center().x + x, drain.center().y + TAIL_BOTTOM
        stack(cell, "Metal2", "Metal3", emitter_x, 0)
        stack(cell, "Metal1", "Metal3", drain_x, drain_y)
        wire(cell, "Metal3", [(emitter_x, 0), (emitter_x, drain_y), (drain_x, drain_y)], WIDTH)

    # Place the loads turned over, MINUS down to the buses and PLUS up to VDDA
    load = rppd(layout, **LOAD)
    load_xs = [middle - LOAD_PITCH / 2, middle + LOAD_PITCH / 2]
    heads = {}
    for net, x in zip(("OUTN", "OUTP"), load_xs):
        trans = _place(cell, load, x + load.port("MINUS").box.center().x, LOAD_TOP, rotation=2)
        heads[net] = (trans * load.port("MINUS").box, trans * load.port("PLUS").box)
    load_inner = _snap(bound([db.DTrans(2, False, x + load.port("MINUS").box.center().x, LOAD_TOP) * load.cell.dbbox()
                              for x in load_xs]).enlarged(GROUP_GAP))
    load_ring = ring(layout, load_inner, name="ring_load")
    _place(cell, load_ring, 0, 0)
    for net, (minus, plus) in heads.items():
        x, y = minus.center().x, minus.center().y
        via(cell, "Metal1", "Metal2", x, y)
        wire(cell, "Metal2", [(x, y), (x, buses[net][0])], WIDTH)
        via(cell, "Metal2", "Metal3", x, buses[net][0])
        via(cell, "Metal1", "Metal2", plus.center().x, plus.center().y)
    plus_y = heads["OUTN"][1].center().y
    pins["VDDA"] = wire(cell, "Metal2", [(load_xs[0], plus_y), (load_xs[1], plus_y)], WIDTH)[0]

    # Strap the three rings together on Metal1
    _join_rings(cell, tail_inner.enlarged(RING_WIDTH), npn_inner, middle)
    _join_rings(cell, npn_inner.enlarged(RING_WIDTH), load_inner, middle)
    pins["VSS"] = npn_ring.port("TAP").box

    # Label every port in the top cell
    ports = []
    for name in PORTS:
        box = pins[name]
        metal = {"VSS": "Metal1", "VBN": "Metal1", "OUTP": "Metal3", "OUTN": "Metal3"}.get(name, "Metal2")
        x = box.center().x if name != "VSS" else box.left + RING_WIDTH
        label(cell, f"{metal}.text", name, x, box.center().y)
        ports.append(Port(name, metal, box))
    return Drawn(cell, ports)


def _snap(box, step=0.005):
    """Grow a box outwards to the grid."""
    return db.DBox(math.floor(round(box.left / step, 6)) * step, math.floor(round(box.bottom / step, 6)) * step,
                   math.ceil(round(box.right / step, 6)) * step, math.ceil(round(box.top / step, 6)) * step)
