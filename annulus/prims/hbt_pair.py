"""npn13G2 pair in a guard ring"""

from pathlib import Path

import klayout.db as db

from ..layout import Drawn, Port, label, new_layout, rect, require, unique_name
from .npn import npn
from .tap import ring as guard_ring, ring_spacing

RINGS = ("ptap",)

# Emitter pitch and substrate-tie half width of npn13G2, in um
EMITTER_PITCH = 1.85
TIE_HALF_WIDTH = 3.15
TIE_WIDTH = 0.5


def hbt_pair(layout, nx=1, ring="ptap", name="hbtpair"):
    require(ring in RINGS, f"ring = {ring!r} is not one of {', '.join(RINGS)}")
    device = npn(layout, nx=nx)
    cell = layout.create_cell(unique_name(layout, name))

    # Place the two devices so that their substrate ties coincide (npnG2.f)
    stretch = EMITTER_PITCH * (nx - 1)
    pitch = stretch + 2 * TIE_HALF_WIDTH - TIE_WIDTH
    for x in (0, pitch):
        cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(x, 0)))

    # Join the emitters on Metal2 between the devices
    emitter = device.port("E").box
    rect(cell, "Metal2", emitter.right, emitter.bottom, pitch + emitter.left, emitter.top)

    # Close a guard ring around both devices
    extent = device.cell.dbbox()
    inner = db.DBox(extent.left, extent.bottom, pitch + extent.right, extent.top).enlarged(ring_spacing(ring))
    tie = guard_ring(layout, inner, kind=ring)
    cell.insert(db.DCellInstArray(tie.cell.cell_index(), db.DTrans()))

    # Label the terminals in the top cell
    ports = []
    for index, x in enumerate((0, pitch), start=1):
        for terminal in ("C", "B"):
            box = device.port(terminal).box.moved(x, 0)
            ports.append(Port(f"{terminal}{index}", "Metal1", box))
    ports.append(Port("E", "Metal2", db.DBox(emitter.left, emitter.bottom, pitch + emitter.right, emitter.top)))
    ports.append(Port("VSS", "Metal1", tie.port("TAP").box))
    for port in ports:
        text_layer = f"{port.layer}.text"
        if port.name == "VSS":
            box = port.box
            label(cell, text_layer, port.name, box.left + (inner.left - box.left) / 2, box.center().y)
        else:
            label(cell, text_layer, port.name, port.box.center().x, port.box.center().y)
    return Drawn(cell, ports)


def netlist(name, nx, ring):
    return "\n".join([
        f"* {name}: npn13G2 pair with Nx={nx} in a {ring} ring, written by annulus prim hbt-pair",
        f".subckt {name} C1 B1 C2 B2 E VSS",
        f"XQ1 C1 B1 E VSS npn13G2 Nx={nx}",
        f"XQ2 C2 B2 E VSS npn13G2 Nx={nx}",
        ".ends",
        "",
    ])


def write(output, nx=1, ring="ptap"):
    output = Path(output)
    name = output.stem
    layout = new_layout()
    drawn = hbt_pair(layout, nx=nx, ring=ring, name=name)
    output.parent.mkdir(parents=True, exist_ok=True)
    print(f"hbt-pair: writing {output} and {output.with_suffix('.spice')}")
    layout.write(str(output))
    output.with_suffix(".spice").write_text(netlist(drawn.cell.name, nx, ring))
    return drawn
