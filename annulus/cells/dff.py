"""flash5 trim register flip-flop layout"""

import klayout.db as db

from ..layout import Drawn, Port, label, rect
from ..prims.mos import nmos
from ..prims.pmos import pmos
from ..prims.tap import ring, ring_width
from ..route import via, wire

NAME = "flash5_dff"
PORTS = ("D", "CLK", "Q", "QB", "VDD", "VSS")
LENGTH = 0.13

# Columns from left to right, as in xschem/flash5_dff.sch. Each column holds one pmos over
# one nmos, (pmos w, nmos w), the pmos and nmos gate nets and the nets of the S and D straps.
# An inverter ties S to the rails, a transmission gate shares S and D between its two devices.
COLUMNS = (
    ("MP1", "MN1", (0.6, 0.3), ("CLK", "CLK"), ("VDD", "CKB")),
    ("MP2", "MN2", (1.0, 0.5), ("CKB", "CKB"), ("VDD", "CKI")),
    ("MP3", "MN3", (0.5, 0.5), ("CKI", "CKB"), ("D", "M1")),
    ("MP4", "MN4", (1.0, 0.5), ("M1", "M1"), ("VDD", "M2")),
    ("MP5", "MN5", (0.3, 0.3), ("M2", "M2"), ("VDD", "M3")),
    ("MP6", "MN6", (0.3, 0.3), ("CKB", "CKI"), ("M3", "M1")),
    ("MP7", "MN7", (0.5, 0.5), ("CKB", "CKI"), ("M2", "S1")),
    ("MP8", "MN8", (1.0, 0.5), ("S1", "S1"), ("VDD", "S2")),
    ("MP9", "MN9", (0.3, 0.3), ("S2", "S2"), ("VDD", "S3")),
    ("MP10", "MN10", (0.3, 0.3), ("CKI", "CKB"), ("S3", "S1")),
    ("MP12", "MN12", (1.0, 0.5), ("S2", "S2"), ("VDD", "QB")),
    ("MP11", "MN11", (1.0, 0.5), ("S1", "S1"), ("VDD", "Q")),
)

# Metal3 tracks between the rows in um above the nmos diffusion tops. Nets whose
# columns do not overlap share a track. D and Q meet the cell edges on the D track.
TRACKS = {
    "CLK": 3.6, "S1": 3.05, "M1": 3.05, "CKB": 2.5, "CKI": 1.95,
    "D": 1.4, "M2": 1.4, "S2": 1.4, "M3": 0.85, "S3": 0.85,
}

# Floor plan in um: nmos diffusion tops on y = 0, pmos diffusion bottoms on PMOS_BOTTOM
PMOS_BOTTOM = 4.5
PITCH = 2.2
FIRST = 1.70
WIDTH = 0.2
PORT_WIDTH = 0.3

# Gate head beyond the diffusion end: contact centre, poly bar and Metal1 pad. The head
# stands off the strap by HEAD_OFFSET so that its Metal2 riser keeps Mn.b to the strap's.
HEAD_CONT = 0.28
HEAD_POLY = (0.10, 0.44)
HEAD_POLY_SIDE = 0.16
HEAD_METAL = (0.15, 0.18)
HEAD_OFFSET = 0.55
STRAP_VIA = 0.15

# Via1 pad on a 0.3 um strap, long enough for M1.d
STRAP_PAD = (0.145, 0.18)

# Clearance from the device heads and wells to the inner edge of their ring
RING_GAP = 0.6

# Edge straps start this far inside a ring's outer edge and reach this far into its inner edge
EDGE_STRAP_INSET = 0.3
EDGE_STRAP_OVERLAP = 0.1

# The D pin turns up to Metal3 this far inside the left edge
D_TURN = 0.74


def _place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell.cell_index(), db.DTrans(x, y)))


def _ports(device, x, y):
    boxes = {}
    for port in device.ports:
        boxes.setdefault(port.name, port.box.moved(x, y))
    return boxes


def _head(cell, gate, x, edge, sign):
    """Poly bar from a gate end to a contact at x, with a Metal1 pad and Via1; return the bar."""
    y = edge + sign * HEAD_CONT
    near, far = edge + sign * HEAD_POLY[0], edge + sign * HEAD_POLY[1]
    if x < gate.left:
        bar = rect(cell, "GatPoly", x - HEAD_POLY_SIDE, near, gate.right, far)
    else:
        bar = rect(cell, "GatPoly", gate.left, near, x + HEAD_POLY_SIDE, far)
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "Metal1", x - HEAD_METAL[0], y - HEAD_METAL[1], x + HEAD_METAL[0], y + HEAD_METAL[1])
    via(cell, "Metal1", "Metal2", x, y)
    return bar


def draw(layout):
    cell = layout.create_cell(NAME)
    taps = []
    risers = []
    pmos_boxes, nmos_boxes = [], []

    # Place each column, pmos above and nmos below, both with their diffusion ends facing the tracks
    for index, (_, _, (wp, wn), gates, nets) in enumerate(COLUMNS):
        x = FIRST + index * PITCH
        upper, lower = pmos(layout, wp, LENGTH), nmos(layout, wn, LENGTH)
        _place(cell, upper, x, PMOS_BOTTOM)
        _place(cell, lower, x, -wn)
        up, down = _ports(upper, x, PMOS_BOTTOM), _ports(lower, x, -wn)
        pmos_boxes.append(upper.cell.dbbox().moved(x, PMOS_BOTTOM))
        nmos_boxes.append(lower.cell.dbbox().moved(x, -wn))

        # Contact the gates, both on the left when shared, else the nmos on the right
        left = up["S"].center().x - HEAD_OFFSET
        right = up["D"].center().x + HEAD_OFFSET
        top, bottom = PMOS_BOTTOM - HEAD_CONT, HEAD_CONT
        shared = gates[0] == gates[1]
        pmos_boxes.append(_head(cell, up["G"], left, PMOS_BOTTOM, -1))
        nmos_boxes.append(_head(cell, down["G"], left if shared else right, 0, 1))
        if shared:
            risers.append((gates[0], left, top, bottom))
        else:
            risers.append((gates[0], left, top, None))
            risers.append((gates[1], right, None, bottom))

        # Join the S and D straps across the rings, or tie S to the rails
        source, drain = nets
        strap_top = PMOS_BOTTOM + STRAP_VIA
        strap_bottom = -STRAP_VIA
        for net, name in ((source, "S"), (drain, "D")):
            if net == "VDD":
                continue
            centre = up[name].center().x
            for y in (strap_top, strap_bottom):
                via(cell, "Metal1", "Metal2", centre, y)
                rect(cell, "Metal1", centre - STRAP_PAD[0], y - STRAP_PAD[1], centre + STRAP_PAD[0], y + STRAP_PAD[1])
            risers.append((net, centre, strap_top, strap_bottom))
        if source == "VDD":
            taps.append((up["S"], down["S"]))

    # Enclose the pmos row in an ntap ring and the nmos row in a ptap ring of the same inner width
    ntap_band, ptap_band = ring_width("ntap"), ring_width("ptap")
    left = _grid(min(box.left for box in pmos_boxes + nmos_boxes) - RING_GAP)
    right = _grid(max(box.right for box in pmos_boxes + nmos_boxes) + RING_GAP)
    ntap_inner = db.DBox(left, _grid(min(box.bottom for box in pmos_boxes) - RING_GAP),
                         right, _grid(max(box.top for box in pmos_boxes) + RING_GAP))
    ptap_inner = db.DBox(left, _grid(min(box.bottom for box in nmos_boxes) - RING_GAP),
                         right, _grid(max(box.top for box in nmos_boxes) + RING_GAP))
    ntap_ring = ring(layout, ntap_inner, ntap_band, "ntap", name="ring_pmos")
    ptap_ring = ring(layout, ptap_inner, ptap_band, "ptap", name="ring_nmos")
    origin = left - ntap_band
    _place(cell, ntap_ring, 0, 0)
    _place(cell, ptap_ring, 0, 0)

    # Carry both rings out to the cell edges on Metal1 so that abutted copies share their supplies.
    # The ptap band stops short of the edge, which keeps Act.b and pSD.b to the next copy's band.
    edge = right + ntap_band
    for inner, band in ((ntap_inner, ntap_band), (ptap_inner, ptap_band)):
        reach = band - EDGE_STRAP_INSET
        rect(cell, "Metal1", origin, inner.bottom - reach, inner.left - EDGE_STRAP_OVERLAP, inner.top + reach)
        rect(cell, "Metal1", inner.right + EDGE_STRAP_OVERLAP, inner.bottom - reach, edge, inner.top + reach)

    # Tie the inverter sources to the rings
    for upper, lower in taps:
        rect(cell, "Metal1", upper.left, upper.top, upper.right, ntap_inner.top + 0.1)
        rect(cell, "Metal1", lower.left, ptap_inner.bottom - 0.1, lower.right, lower.bottom)

    # Run each riser on Metal2 and drop it onto its track
    pins = {}
    landings = {}
    for net, x, start, stop in risers:
        y = TRACKS.get(net)
        ends = [value for value in (start, stop) if value is not None]
        if y is not None:
            ends.append(y)
            via(cell, "Metal2", "Metal3", x, y)
            landings.setdefault(net, []).append(x)
        wire(cell, "Metal2", [(x, min(ends)), (x, max(ends))], WIDTH)
        if net in ("Q", "QB"):
            pins[net] = (x, min(ends), max(ends))

    # Bring D in from the left edge and take Q out to the right edge on the D track
    level = TRACKS["D"]
    turn = origin + D_TURN
    via(cell, "Metal2", "Metal3", turn, level)
    landings["D"].append(turn)
    d_pin = wire(cell, "Metal2", [(origin + PORT_WIDTH / 2, level), (turn, level)], PORT_WIDTH)[0]
    q_x = pins["Q"][0]
    q_pin = wire(cell, "Metal2", [(q_x, level), (edge - PORT_WIDTH / 2, level)], PORT_WIDTH)[0]
    qb_x, qb_low, qb_high = pins["QB"]
    qb_pin = db.DBox(qb_x - WIDTH / 2, qb_low, qb_x + WIDTH / 2, qb_high)

    # Join the landings of each net along its track, CLK from edge to edge
    tracks = {}
    for net, xs in landings.items():
        y = TRACKS[net]
        if net == "CLK":
            xs = [origin + WIDTH / 2, edge - WIDTH / 2]
        if len(xs) > 1:
            tracks[net] = wire(cell, "Metal3", [(min(xs), y), (max(xs), y)], WIDTH)[0]

    # Label every port in the top cell
    vdd, vss = ntap_ring.port("TAP").box, ptap_ring.port("TAP").box
    shapes = {
        "D": ("Metal2", d_pin), "CLK": ("Metal3", tracks["CLK"]), "Q": ("Metal2", q_pin),
        "QB": ("Metal2", qb_pin), "VDD": ("Metal1", vdd), "VSS": ("Metal1", vss),
    }
    ports = []
    for name in PORTS:
        metal, box = shapes[name]
        x = box.center().x if name not in ("VDD", "VSS") else box.left + ntap_band
        label(cell, f"{metal}.text", name, x, box.center().y)
        ports.append(Port(name, metal, box))
    return Drawn(cell, ports)


def _grid(value, step=0.005):
    return round(round(value / step) * step, 3)
