"""flash5 trim register layout"""

import klayout.db as db

from ..layout import Drawn, Port, label, rect
from . import dff

NAME = "flash5_trimreg"
PORTS = ("TCLK", "TDIN", "TDOUT", "T0", "T1", "T2", "T3", "T4", "TB0", "TB1", "TB2", "TB3", "TB4", "VDD", "VSS")
BITS = 5

# Output inverter MP1 over MN1, as in xschem/flash5_trimreg.sch. Its gate TB4 has a riser of its
# own, and its drain leaves at the height of TDIN. The first column keeps Act.b to the last flop.
INVERTER = (
    dff.Strip((1.0, 0.5), (
        (0.18, dff.Node("VDD")),
        (0.255, dff.Gate("MP1", "MN1", ("TB4", "TB4"), ("t1", "t1"), link=True)),
        (0.41, dff.Node("TDOUT")),
    )),
)


def _place(cell, child, x):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, 0)))


def draw(layout):
    cell = layout.create_cell(NAME)
    flop = dff.flop(layout)
    pitch = flop.width

    # Abut the flop cores, so that each Q meets the next D and the CLK tracks join
    for bit in range(BITS):
        _place(cell, flop.cell, bit * pitch)

    # Abut the inverter core on the right of the last flop and enclose all in one pair of rings
    inverter = dff.core(layout, INVERTER, f"{NAME}_inverter", middle={"TB4": dff.DATA_Y})
    start = BITS * pitch
    _place(cell, inverter.cell, start)
    end = start + inverter.width
    ntap, ptap = dff.rings(layout, cell, 0, end, NAME)
    left, right = dff.edges(0, end)

    # Take TB4 from the last QB riser under Q to the inverter gate on the data track
    last = (BITS - 1) * pitch
    source = last + flop.links["QB"]
    gate = start + inverter.links["TB4"]
    half = dff.METAL1 / 2
    rect(cell, "Metal1", source - dff.CAP, dff.DATA_Y - half, gate + dff.CAP, dff.DATA_Y + half)
    dff.cut(cell, source, dff.DATA_Y)

    # Run TCLK from edge to edge, TDIN in from the left edge and TDOUT out to the right edge
    clock = rect(cell, "Metal1", left, dff.CLOCK_Y - half, right, dff.CLOCK_Y + half)
    half = dff.METAL2 / 2
    data = rect(cell, "Metal2", left, dff.DATA_Y - half, dff.D_TURN + dff.CAP, dff.DATA_Y + half)
    drain = start + inverter.links["TDOUT"]
    output = rect(cell, "Metal2", drain - half, dff.DATA_Y - half, right, dff.DATA_Y + half)

    # Collect the port shapes of the top cell
    shapes = {
        "TCLK": ("Metal1", clock), "TDIN": ("Metal2", data), "TDOUT": ("Metal2", output),
        "VDD": ("Metal1", ntap.port("TAP").box), "VSS": ("Metal1", ptap.port("TAP").box),
    }
    for bit in range(BITS):
        for name, net in ((f"T{bit}", "Q"), (f"TB{bit}", "QB")):
            x = bit * pitch + flop.links[net]
            shapes[name] = ("Metal2", db.DBox(x - half, dff.P_EDGE, x + half, dff.TOP))

    # Label every port in the top cell
    ports = []
    for name in PORTS:
        metal, box = shapes[name]
        x = box.left + 0.2 if name in ("TCLK", "TDIN", "VDD", "VSS") else box.center().x
        label(cell, f"{metal}.text", name, x, box.center().y)
        ports.append(Port(name, metal, box))
    return Drawn(cell, ports)
