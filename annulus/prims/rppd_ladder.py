"""rppd ladder with shielded taps"""

import math
from pathlib import Path

import klayout.db as db

from .. import tech
from ..layout import Drawn, Port, label, new_layout, number_text, rect, require, unique_name
from ..route import stack
from . import rppd as resistor
from .shielded import LAYERS, MARGIN, PAD, WIDTH as ROUTE_WIDTH, shielded_route
from .tap import ring as guard_ring

# flash5 segment: 2 kOhm in 32 segments, 0.2 mA for 0.4 V
SEGMENT = 2000.0 / 32
TAPS = 32

# Segment width for matching. At 16 um one segment varies by 0.2 % (segment_sigma), which keeps the
# largest tap error of 32 segments under 0.025 segment, the ladder_tap_error row of signoff/prims.toml.
WIDTH = 16.0

# Kit mismatch of the rppd's r3_cmc model: smm_rsh in percent, smm_w and smm_l in um^1.5
MISMATCH_SHEET = 1.5
MISMATCH_WIDTH = 0.01
MISMATCH_LENGTH = 0.01

# Poly gap between the heads of neighbouring segments, and the rppd head's reach beyond its body, in um
GAP = 0.3
HEAD_REACH = (resistor.SAL_CONT + resistor.HEAD) / 1000

# Clearance from the resistor shapes to the guard ring, as round the preamp loads
GROUP_GAP = 1.0

# Ring band wide enough that its Metal1 takes a via pad, and how far the routes run past it
RING_WIDTH = 0.5
ROUTE_END = 1.0

# Mn.e: neighbouring shields closer than this are merged instead
WIDE_SPACE = 0.24


def _snap(value, step=tech.GRID):
    return round(round(value / step) * step, 6)


def _outward(box, step=tech.GRID):
    """Grow a box outwards to the grid."""
    return db.DBox(math.floor(round(box.left / step, 6)) * step, math.floor(round(box.bottom / step, 6)) * step,
                   math.ceil(round(box.right / step, 6)) * step, math.ceil(round(box.top / step, 6)) * step)


def segment_length(w, ohms=SEGMENT):
    """Body length in um, on the grid, that gives an unbent rppd of width w the resistance ohms."""
    resistor.check(w, resistor.LENGTH_MIN)
    heads = 2 * resistor.HEAD_SPEC / w
    require(heads < ohms, f"rppd-ladder w = {w:g} um leaves no body for a {ohms:g} ohm segment, "
                          f"since its heads alone take {heads:.1f} ohm")
    length = _snap((ohms - heads) * (w + resistor.WIDTH_DELTA) / resistor.SHEET)
    require(length >= resistor.LENGTH_MIN,
            f"rppd-ladder w = {w:g} um needs l = {length:g} um for {ohms:g} ohm, under the kit's "
            f"{resistor.LENGTH_MIN:g} um; widen w or give l")
    return length


def segment_sigma(w, l):
    """Relative sigma of one segment's resistance under the kit's mismatch model.

    The rppd subcircuit hands r3_cmc the lengths leff = l and weff = w + 0.006 um, in um, and
    with sw_mmgeo = 0 the model scales its three mismatch parameters by that area:
      sheet   smm_rsh / 100 / sqrt(leff * weff)  (relative)
      width   smm_w / sqrt(leff)                 (absolute, so relative over weff)
      length  smm_l / sqrt(weff)                 (absolute, so relative over leff)
    The heads (2 x 35 ohm um over w) do not vary, so the body's share of the segment scales
    the sum. The three draws are independent, so their variances add.
    """
    width, length = w + resistor.WIDTH_DELTA, l
    sheet = MISMATCH_SHEET / 100 / math.sqrt(length * width)
    across = MISMATCH_WIDTH / math.sqrt(length) / width
    along = MISMATCH_LENGTH / math.sqrt(width) / length
    total = resistor.resistance(w, l)
    body = total - 2 * resistor.HEAD_SPEC / w
    return body / total * math.sqrt(sheet ** 2 + across ** 2 + along ** 2)


def tap_sigma(k, taps, w, l):
    """Sigma of tap k's error in segments: a Brownian bridge, variance k (N - k) / N segment variances."""
    return math.sqrt(k * (taps - k) / taps) * segment_sigma(w, l)


def check(taps=TAPS, shield="m2", w=WIDTH, l=None):
    """Refuse a ladder that cannot be drawn; return the segment length in um."""
    whole = isinstance(taps, int) and not isinstance(taps, bool)
    require(whole, f"rppd-ladder taps = {taps!r} is not an integer")
    require(taps >= 2, f"rppd-ladder taps = {taps} is under 2")
    require(shield in LAYERS, f"rppd-ladder shield = {shield!r} is not one of {', '.join(LAYERS)}")
    require(shield != LAYERS[0],
            f"rppd-ladder shield = {shield!r} is the metal of the rppd heads; shield on m2 or above")
    require(shield != LAYERS[-1], f"rppd-ladder shield = {shield!r} has no metal above it for the tap routes")
    if l is None:
        l = segment_length(w)
    resistor.check(w, l)
    return l


def names(taps):
    """Joint names from the bottom: VRN, TAP1 to TAP(taps - 1), VRP."""
    return ["VRN"] + [f"TAP{index}" for index in range(1, taps)] + ["VRP"]


def rppd_ladder(layout, taps=TAPS, shield="m2", w=WIDTH, l=None, name="rppdladder"):
    """String of taps equal rppd segments, bottom to top, with a shielded route from every joint.

    Each segment is an unbent rppd w x l um (l defaults to segment_length(w), the flash5
    segment of 62.5 ohm). The column runs up from VRN at the PLUS head of the bottom segment
    to VRP at the MINUS head of the top one, and TAPk joins segments k and k + 1. One dummy
    segment of the same size sits beyond each end with both heads tied to VSS. A ptap guard
    ring round the column is the substrate node of every rppd and carries VSS.

    Every joint, VRN and VRP included, drops from a route on the metal above shield to its
    Metal1 head, and the route runs right, out past the ring, over a shielded_route band on
    shield. The band is tied to the ring where it crosses it. Neighbouring bands closer than
    Mn.e are merged.

    Ports, all labelled in the top cell:
      VRN, TAP1 .. TAP(taps - 1), VRP  the route ends at the right edge, on the route metal
      VSS                              the bottom side of the guard ring, on Metal1
    """
    l = check(taps, shield, w, l)
    route_layer = LAYERS[LAYERS.index(shield) + 1]
    route_metal, shield_metal = tech.METALS[route_layer][0], tech.METALS[shield][0]
    segment = resistor.rppd(layout, w=w, l=l)
    cell = layout.create_cell(unique_name(layout, name))

    # Stack the dummies and segments, each PLUS head at the bottom
    pitch = _snap(l + 2 * HEAD_REACH + GAP)
    rows = taps + 2
    for row in range(rows):
        cell.insert(db.DCellInstArray(segment.cell.cell_index(), db.DTrans(0, row * pitch)))
    plus, minus = segment.port("PLUS").box, segment.port("MINUS").box

    # Join the heads of neighbouring segments on Metal1 at every tap
    joints = [plus.center().y + pitch]
    for row in range(1, taps):
        y = row * pitch
        rect(cell, "Metal1", minus.left, y + minus.bottom, minus.right, y + pitch + plus.top)
        joints.append(y + (minus.bottom + pitch + plus.top) / 2)
    joints.append(taps * pitch + minus.center().y)

    # Close the guard ring round the column
    outline = segment.cell.dbbox()
    extent = (outline + outline.moved(0, (rows - 1) * pitch)).enlarged(GROUP_GAP)
    inner = _outward(extent)
    tie = guard_ring(layout, inner, width=RING_WIDTH)
    cell.insert(db.DCellInstArray(tie.cell.cell_index(), db.DTrans()))
    ring_metal = inner.left - RING_WIDTH / 2

    # Strap both heads of each dummy to the ring's left side
    for row in (0, rows - 1):
        for head in (plus, minus):
            box = head.moved(0, row * pitch)
            rect(cell, "Metal1", ring_metal, box.bottom, box.right, box.top)

    # Route every joint out to the right over its shield, and tie the shield to the ring
    drop = _snap(minus.right - PAD / 2)
    end = _snap(inner.right + RING_WIDTH + ROUTE_END)
    crossing = inner.right + RING_WIDTH / 2
    ports = []
    for net, y in zip(names(taps), joints):
        route = shielded_route(layout, [(drop, y), (end, y)], layer=route_layer, shield=shield,
                               width=ROUTE_WIDTH, margin=MARGIN, drops={"A": "m1"}, name=f"route_{net}")
        cell.insert(db.DCellInstArray(route.cell.cell_index(), db.DTrans()))
        stack(cell, "Metal1", shield_metal, crossing, y)
        ports.append(Port(net, route_metal, route.port("B").box))

    # Merge shields that would stand closer than Mn.e
    half = ROUTE_WIDTH / 2 + MARGIN
    for lower, upper in zip(joints, joints[1:]):
        if 0 < upper - lower - 2 * half < WIDE_SPACE:
            rect(cell, shield_metal, drop - half, lower + half, end + half, upper - half)

    # Label every port in the top cell
    ports.append(Port("VSS", "Metal1", tie.port("TAP").box))
    for port in ports:
        if port.name == "VSS":
            box = port.box
            label(cell, "Metal1.text", port.name, box.left + (inner.left - box.left) / 2, box.center().y)
        else:
            label(cell, f"{port.layer}.text", port.name, port.box.center().x, port.box.center().y)
    return Drawn(cell, ports)


def netlist(name, taps, w, l):
    nets = names(taps)
    ports = nets + ["VSS"]
    rows = [" ".join(ports[start:start + 12]) for start in range(0, len(ports), 12)]
    lines = [f"* {name}: {taps} rppd segments w={w:g} l={l:g} with shielded taps, written by annulus prim rppd-ladder",
             f".subckt {name} {rows[0]}"] + [f"+ {row}" for row in rows[1:]]
    size = f"w={number_text(w)} l={number_text(l)} b=0"
    for index in range(taps):
        lines.append(f"XR{index + 1} {nets[index]} {nets[index + 1]} VSS rppd {size}")
    return "\n".join(lines + [".ends", ""])


def write(output, taps=TAPS, shield="m2", w=WIDTH, l=None):
    output = Path(output)
    name = output.stem
    layout = new_layout()
    drawn = rppd_ladder(layout, taps=taps, shield=shield, w=w, l=l, name=name)
    l = check(taps, shield, w, l)
    output.parent.mkdir(parents=True, exist_ok=True)
    print(f"rppd-ladder: {taps} segments of {resistor.resistance(w, l):.2f} ohm, w = {w:g} um, l = {l:g} um")
    print(f"rppd-ladder: writing {output} and {output.with_suffix('.spice')}")
    layout.write(str(output))
    output.with_suffix(".spice").write_text(netlist(drawn.cell.name, taps, w, l))
    return drawn
