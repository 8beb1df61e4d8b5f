"""flash5 trim register layout"""

import klayout.db as db

from ..layout import Drawn, Port, label, rect, unique_name
from ..prims.mos import nmos
from ..prims.pmos import pmos
from ..prims.tap import ring, ring_width
from ..route import via, wire
from . import dff

NAME = "flash5_trimreg"
PORTS = ("TCLK", "TDIN", "TDOUT", "T0", "T1", "T2", "T3", "T4", "TB0", "TB1", "TB2", "TB3", "TB4", "VDD", "VSS")
BITS = 5

# Output inverter XMP1 over XMN1, as in xschem/flash5_trimreg.sch
INVERTER = (1.0, 0.5)

# TB4 crosses from the last flop's QB riser to the inverter gate on Metal3 at this height.
# The flop's CKI track ends left of its QB column, so the height is free from there to the edge.
TB4_TRACK = 1.95


def _place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def _ports(device, x, y):
    boxes = {}
    for port in device.ports:
        boxes.setdefault(port.name, port.box.moved(x, y))
    return boxes


def _inverter(layout):
    """One column of the flop's floor plan in rings of the flop's height; ports A, Y, VDD and VSS."""
    cell = layout.create_cell(unique_name(layout, f"{NAME}_inv"))
    wp, wn = INVERTER

    # Place the pmos over the nmos on the flop's first column
    x = dff.FIRST
    upper, lower = pmos(layout, wp, dff.LENGTH), nmos(layout, wn, dff.LENGTH)
    _place(cell, upper.cell, x, dff.PMOS_BOTTOM)
    _place(cell, lower.cell, x, -wn)
    up, down = _ports(upper, x, dff.PMOS_BOTTOM), _ports(lower, x, -wn)
    pmos_boxes = [upper.cell.dbbox().moved(x, dff.PMOS_BOTTOM)]
    nmos_boxes = [lower.cell.dbbox().moved(x, -wn)]

    # Contact both gates on the left and join them on Metal2
    gate = up["S"].center().x - dff.HEAD_OFFSET
    pmos_boxes.append(dff._head(cell, up["G"], gate, dff.PMOS_BOTTOM, -1))
    nmos_boxes.append(dff._head(cell, down["G"], gate, 0, 1))
    gate_top, gate_bottom = dff.PMOS_BOTTOM - dff.HEAD_CONT, dff.HEAD_CONT
    input_pin = wire(cell, "Metal2", [(gate, gate_bottom), (gate, gate_top)], dff.WIDTH)[0]

    # Join the drain straps across the rings on Metal2
    drain = up["D"].center().x
    strap_top, strap_bottom = dff.PMOS_BOTTOM + dff.STRAP_VIA, -dff.STRAP_VIA
    for y in (strap_top, strap_bottom):
        via(cell, "Metal1", "Metal2", drain, y)
        pad = dff.STRAP_PAD
        rect(cell, "Metal1", drain - pad[0], y - pad[1], drain + pad[0], y + pad[1])
    output_pin = wire(cell, "Metal2", [(drain, strap_bottom), (drain, strap_top)], dff.WIDTH)[0]

    # Enclose the rows in rings sized as in the flop, so that the bands line up with its bands
    ntap_band, ptap_band = ring_width("ntap"), ring_width("ptap")
    left = dff._grid(min(box.left for box in pmos_boxes + nmos_boxes) - dff.RING_GAP)
    right = dff._grid(max(box.right for box in pmos_boxes + nmos_boxes) + dff.RING_GAP)
    ntap_inner = db.DBox(left, dff._grid(min(box.bottom for box in pmos_boxes) - dff.RING_GAP),
                         right, dff._grid(max(box.top for box in pmos_boxes) + dff.RING_GAP))
    ptap_inner = db.DBox(left, dff._grid(min(box.bottom for box in nmos_boxes) - dff.RING_GAP),
                         right, dff._grid(max(box.top for box in nmos_boxes) + dff.RING_GAP))
    ntap_ring = ring(layout, ntap_inner, ntap_band, "ntap", name=f"{NAME}_ring_pmos")
    ptap_ring = ring(layout, ptap_inner, ptap_band, "ptap", name=f"{NAME}_ring_nmos")
    _place(cell, ntap_ring.cell, 0, 0)
    _place(cell, ptap_ring.cell, 0, 0)

    # Carry both rings out to the left edge on Metal1, where the last flop's straps end
    origin = left - ntap_band
    for inner, band in ((ntap_inner, ntap_band), (ptap_inner, ptap_band)):
        reach = band - dff.EDGE_STRAP_INSET
        rect(cell, "Metal1", origin, inner.bottom - reach, inner.left - dff.EDGE_STRAP_OVERLAP, inner.top + reach)

    # Tie the sources to the rings
    rect(cell, "Metal1", up["S"].left, up["S"].top, up["S"].right, ntap_inner.top + 0.1)
    rect(cell, "Metal1", down["S"].left, ptap_inner.bottom - 0.1, down["S"].right, down["S"].bottom)

    ports = [
        Port("A", "Metal2", input_pin), Port("Y", "Metal2", output_pin),
        Port("VDD", "Metal1", ntap_ring.port("TAP").box), Port("VSS", "Metal1", ptap_ring.port("TAP").box),
    ]
    return Drawn(cell, ports), origin


def draw(layout):
    cell = layout.create_cell(NAME)
    flop = dff.draw(layout)
    flop_ports = {port.name: port.box for port in flop.ports}
    pitch = flop.cell.dbbox().width()

    # Abut the flops so that each Q meets the next D, and the CLK tracks and ring straps join
    for bit in range(BITS):
        _place(cell, flop.cell, bit * pitch, 0)

    # Abut the inverter on the right of the last flop
    inverter, origin = _inverter(layout)
    inverter_x = BITS * pitch - origin
    _place(cell, inverter.cell, inverter_x, 0)
    inverter_ports = {port.name: port.box.moved(inverter_x, 0) for port in inverter.ports}

    # Take TB4 from the last QB riser to the inverter gate on Metal3
    last = (BITS - 1) * pitch
    start = flop_ports["QB"].center().x + last
    stop = inverter_ports["A"].center().x
    via(cell, "Metal2", "Metal3", start, TB4_TRACK)
    via(cell, "Metal2", "Metal3", stop, TB4_TRACK)
    wire(cell, "Metal3", [(start, TB4_TRACK), (stop, TB4_TRACK)], dff.WIDTH)

    # Collect the port shapes of the top cell
    clock = flop_ports["CLK"]
    shapes = {
        "TCLK": ("Metal3", db.DBox(clock.left, clock.bottom, clock.right + last, clock.top)),
        "TDIN": ("Metal2", flop_ports["D"]),
        "TDOUT": ("Metal2", inverter_ports["Y"]),
        "VDD": ("Metal1", flop_ports["VDD"]),
        "VSS": ("Metal1", flop_ports["VSS"]),
    }
    for bit in range(BITS):
        shapes[f"T{bit}"] = ("Metal2", flop_ports["Q"].moved(bit * pitch, 0))
        shapes[f"TB{bit}"] = ("Metal2", flop_ports["QB"].moved(bit * pitch, 0))

    # Label every port in the top cell
    band = ring_width("ntap")
    ports = []
    for name in PORTS:
        metal, box = shapes[name]
        x = box.left + band if name in ("VDD", "VSS") else box.center().x
        label(cell, f"{metal}.text", name, x, box.center().y)
        ports.append(Port(name, metal, box))
    return Drawn(cell, ports)
