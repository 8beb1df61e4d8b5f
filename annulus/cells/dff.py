"""flash5 trim register flip-flop layout"""

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..layout import Drawn, Port, label, rect, unique_name
from ..prims.tap import ring, ring_width

NAME = "flash5_dff"
PORTS = ("D", "CLK", "Q", "QB", "VDD", "VSS")
LENGTH = 0.13


@dataclass(frozen=True)
class Node:
    """A contacted diffusion node. The net is the pmos row's; VDD becomes VSS in the nmos row."""

    net: str


@dataclass(frozen=True)
class Gate:
    """A pmos gate over an nmos gate, with the net and the contact level of each.

    Levels t1 and t2 lie between a row's diffusion and the middle of the cell, o1 and o2 on the
    far side. A linked gate joins its two contacts by a Metal2 riser of its own.
    """

    pmos: str
    nmos: str
    nets: tuple
    levels: tuple
    link: bool = False


@dataclass(frozen=True)
class Strip:
    """One run of shared diffusion in each row: (pmos w, nmos w) and (distance to the previous column, item)."""

    widths: tuple
    columns: tuple


# Flip-flop as in xschem/flash5_dff.sch: the clock buffer, then master and slave, then the outputs.
# Transmission gates share their nodes with their neighbours. CKB gates are contacted on o1 and CKI
# gates on o2, where the clock runs on Metal2. Inverter gates are contacted on t1 or t2 and meet
# their driving node on a Metal1 track there, so that crossing loops take one track each.
FLOP = (
    Strip((0.5, 0.3), (
        (0.61, Node("CKB")),
        (0.41, Gate("MP1", "MN1", ("CLK", "CLK"), ("t1", "t1"), link=True)),
        (0.255, Node("VDD")),
        (0.255, Gate("MP2", "MN2", ("CKB", "CKB"), ("t2", "t2"))),
        (0.255, Node("CKI")),
    )),
    Strip((0.5, 0.3), (
        (0.51, Node("D")),
        (0.255, Gate("MP3", "MN3", ("CKI", "CKB"), ("o2", "o1"))),
        (0.255, Node("M1")),
        (0.255, Gate("MP6", "MN6", ("CKB", "CKI"), ("o1", "o2"))),
        (0.255, Node("M3")),
        (0.255, Gate("MP5", "MN5", ("M2", "M2"), ("t1", "t1"))),
        (0.255, Node("VDD")),
        (0.255, Gate("MP4", "MN4", ("M1", "M1"), ("t2", "t2"))),
        (0.255, Node("M2")),
        (0.255, Gate("MP7", "MN7", ("CKB", "CKI"), ("o1", "o2"))),
        (0.255, Node("S1")),
        (0.255, Gate("MP10", "MN10", ("CKI", "CKB"), ("o2", "o1"))),
        (0.255, Node("S3")),
        (0.255, Gate("MP9", "MN9", ("S2", "S2"), ("t1", "t1"))),
        (0.255, Node("VDD")),
        (0.255, Gate("MP8", "MN8", ("S1", "S1"), ("t2", "t2"))),
        (0.255, Node("S2")),
    )),
    Strip((0.5, 0.3), (
        (0.51, Node("QB")),
        (0.255, Gate("MP12", "MN12", ("S2", "S2"), ("t1", "t1"))),
        (0.255, Node("VDD")),
        (0.255, Gate("MP11", "MN11", ("S1", "S1"), ("t2", "t2"))),
        (0.255, Node("Q")),
    )),
)

# Floor plan in um, bottom to top: ptap ring, nmos row, middle tracks, pmos row, ntap ring.
# The rows' diffusion is anchored on its edge towards the middle, so that wider devices grow outwards.
ROW_WIDTHS = (0.5, 0.3)
TRACK_OFFSET = 0.30
TRACK_PITCH = 0.39
PAD_OFFSET = 0.31
OUTER_PITCH = 0.41

# Inner box of a ring beyond the last level: Metal1 half width and M1.b, less the inset of the
# ring's Metal1 (0.02 um ntap, 0.05 um ptap), or the poly pad and Gat.d, less the Activ inset
NTAP_CLEARANCE = 0.265
PTAP_CLEARANCE = 0.235

# Ring Metal1 from the inner box: ntap 0.02 to 0.28 um, ptap 0.05 to 0.31 um
NTAP_METAL = (0.02, 0.28)
PTAP_METAL = (0.05, 0.31)

# Middle tracks on Metal1, M1.b beyond each ring's Metal1
MIDDLE_CLEARANCE = 0.285

N_EDGE = 0.0
N_LEVELS = {"t1": N_EDGE + TRACK_OFFSET, "t2": N_EDGE + TRACK_OFFSET + TRACK_PITCH,
            "o1": N_EDGE - ROW_WIDTHS[1] - PAD_OFFSET, "o2": N_EDGE - ROW_WIDTHS[1] - PAD_OFFSET - OUTER_PITCH}
N_RING = (N_LEVELS["o2"] - PTAP_CLEARANCE, N_LEVELS["t2"] + PTAP_CLEARANCE)
CLOCK_Y = N_RING[1] + PTAP_METAL[1] + MIDDLE_CLEARANCE
DATA_Y = CLOCK_Y + TRACK_PITCH
P_RING_BOTTOM = DATA_Y + MIDDLE_CLEARANCE + NTAP_METAL[1]
P_EDGE = P_RING_BOTTOM + NTAP_CLEARANCE + TRACK_PITCH + TRACK_OFFSET
P_LEVELS = {"t1": P_EDGE - TRACK_OFFSET, "t2": P_EDGE - TRACK_OFFSET - TRACK_PITCH,
            "o1": P_EDGE + ROW_WIDTHS[0] + PAD_OFFSET, "o2": P_EDGE + ROW_WIDTHS[0] + PAD_OFFSET + OUTER_PITCH}
P_RING = (P_RING_BOTTOM, P_LEVELS["o2"] + NTAP_CLEARANCE)
TOP = P_RING[1] + ring_width("ntap")
BOTTOM = N_RING[0] - ring_width("ptap")

# Rings reach this far beyond the core on either side, which keeps pSD.d1 to the ntap band
RING_SIDE = 0.03

# Drawn sizes: contact, poly pad, Metal1 pads (along, across their track), Metal2 and Metal1 widths
CONT = tech.RULES["Cnt.a"]
POLY_PAD = 0.30
ENDCAP = tech.RULES["Gat.c"]
CONT_ENCLOSURE = tech.RULES["Cnt.c"]
CONT_PITCH = tech.RULES["Cnt.a"] + tech.RULES["Cnt.b"]
METAL1 = 0.21
METAL2 = 0.20
STRAP = 0.16
CUT = tech.RULES["V1.a"]
CAP = 0.145

# Diffusion beyond the centre of an end contact, Cnt.c past its edge
ACTIV_END = CONT / 2 + CONT_ENCLOSURE

# Lone Metal1 pads keep M1.d: 0.43 x 0.21 on a contact, 0.31 x 0.30 on a linked node
CONTACT_PAD = (0.43, 0.21)
NODE_PAD = (0.31, 0.30)

# pSD reaches pSD.i beyond the pmos gates and pSD.c beyond the pmos diffusion
IMPLANT_GATE = 0.30
IMPLANT_SIDE = 0.18
SIDE_MARGIN = 0.33

# The D pin turns onto its Metal1 track this far inside the left edge
D_TURN = 0.15


@dataclass
class Core:
    """A drawn core: its cell, width and the x of each linked net's riser."""

    cell: db.Cell
    width: float
    links: dict


def cut(cell, x, y, lower="h", upper="v"):
    """Via1 with a Metal1 and a Metal2 pad, each long along x ("h") or along y ("v")."""
    rect(cell, "Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    for metal, width, axis in (("Metal1", METAL1, lower), ("Metal2", METAL2, upper)):
        along, across = (2 * CAP, width) if axis == "h" else (width, 2 * CAP)
        rect(cell, metal, x - along / 2, y - across / 2, x + along / 2, y + across / 2)


def _contact(cell, x, y):
    rect(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def _contacts(width):
    """Contact centres across a diffusion of the given width, from its bottom edge."""
    count = max(int((width - 2 * CONT_ENCLOSURE + tech.RULES["Cnt.b"]) / CONT_PITCH + 1e-9), 1)
    span = (count - 1) * CONT_PITCH
    first = _grid((width - span) / 2)
    return [round(first + index * CONT_PITCH, 3) for index in range(count)]


def _grid(value, step=tech.GRID):
    return round(round(value / step) * step, 3)


def rows():
    """The two rows as (kind, net map, levels, diffusion edge, sign towards the middle, strap end)."""
    return (
        ("pmos", lambda net: net, P_LEVELS, P_EDGE, -1, P_RING[1] + sum(NTAP_METAL) / 2),
        ("nmos", lambda net: "VSS" if net == "VDD" else net, N_LEVELS, N_EDGE, 1, N_RING[0] - sum(PTAP_METAL) / 2),
    )


def core(layout, strips, name, tops=(), middle=None):
    """Draw the devices and local wiring of some strips, without rings.

    Nets in tops run their riser up to the top edge. middle maps a net to the y of a middle
    track that the caller draws, and its risers get a Via1 there.
    """
    cell = layout.create_cell(unique_name(layout, name))
    middle = middle or {}

    # Place the columns
    x = 0.0
    placed = []
    for strip in strips:
        columns = []
        for step, item in strip.columns:
            x = round(x + step, 3)
            columns.append((x, item))
        placed.append((strip, columns))
    width = round(x + SIDE_MARGIN, 3)

    # Collect the contact levels of each row, net by net
    tracks = {}
    for index, (kind, _, levels, _, _, _) in enumerate(rows()):
        for _, columns in placed:
            for x, item in columns:
                if isinstance(item, Gate) and not item.link:
                    key = (kind, item.levels[index], item.nets[index])
                    tracks.setdefault(key, []).append(x)

    # Draw each row
    risers = {}
    implant_top = P_EDGE
    for index, (kind, rename, levels, edge, sign, strap_end) in enumerate(rows()):
        for strip, columns in placed:
            width_row = strip.widths[index]
            low, high = (edge, edge + width_row) if sign < 0 else (edge - width_row, edge)
            outer = high if sign < 0 else low
            centre = (low + high) / 2
            rect(cell, "Activ", columns[0][0] - ACTIV_END, low, columns[-1][0] + ACTIV_END, high)
            if kind == "pmos":
                implant_top = max(implant_top, high)

            for x, item in columns:
                if isinstance(item, Node):
                    net = rename(item.net)
                    ys = [low + y for y in _contacts(width_row)]
                    for y in ys:
                        _contact(cell, x, y)
                    bottom, top = ys[0] - CONT / 2 - 0.05, ys[-1] + CONT / 2 + 0.05

                    # Tie a supply node to its ring, reach the node's outer clock track, or pad the riser's cut
                    if net in ("VDD", "VSS"):
                        bottom, top = min(bottom, strap_end), max(top, strap_end)
                    else:
                        outer_levels = [level for (row, level, track), _ in tracks.items()
                                        if row == kind and track == net and level.startswith("o")]
                        for level in outer_levels:
                            y = levels[level]
                            bottom, top = min(bottom, y), max(top, y)
                            cut(cell, x, y, upper="h")
                        if not outer_levels:
                            rect(cell, "Metal1", x - NODE_PAD[0] / 2, centre - NODE_PAD[1] / 2,
                                 x + NODE_PAD[0] / 2, centre + NODE_PAD[1] / 2)
                        risers.setdefault(item.net, {"x": x, "gate": False})[kind] = centre

                    # A strap that carries a cut is as wide as its pad, which leaves no notch
                    strap = METAL1 if net not in ("VDD", "VSS") else STRAP
                    rect(cell, "Metal1", x - strap / 2, bottom, x + strap / 2, top)
                    continue

                # Run the gate from its end cap across the diffusion to its contact
                level = item.levels[index]
                y = levels[level]
                cap = outer - sign * ENDCAP if level.startswith("t") else (high if sign > 0 else low) + sign * ENDCAP
                reach = y - sign * POLY_PAD / 2 if level.startswith("t") else y + sign * POLY_PAD / 2
                rect(cell, "GatPoly", x - LENGTH / 2, cap, x + LENGTH / 2, reach)
                rect(cell, "GatPoly", x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
                _contact(cell, x, y)
                if level.startswith("o") or item.link:
                    rect(cell, "Metal1", x - CONTACT_PAD[0] / 2, y - CONTACT_PAD[1] / 2,
                         x + CONTACT_PAD[0] / 2, y + CONTACT_PAD[1] / 2)
                if level.startswith("o"):
                    cut(cell, x, y, upper="h")
                if item.link:
                    risers.setdefault(item.nets[index], {"x": x, "gate": True})[kind] = y

    # Cover the pmos row with pSD from edge to edge, so that abutted cores share it. A core whose
    # pmos rise above its neighbour's reaches pSD.c past its own left edge.
    first = placed[0][1][0][0] - ACTIV_END
    rect(cell, "pSD", min(0, first - IMPLANT_SIDE), P_EDGE - IMPLANT_GATE, width, implant_top + IMPLANT_GATE)

    # Join each net's contacts on a level: Metal1 on t1 and t2, Metal2 on o1 and o2
    for (kind, level, net), xs in tracks.items():
        levels = P_LEVELS if kind == "pmos" else N_LEVELS
        y = levels[level]
        xs = list(xs)
        if net in risers and level.startswith("t"):
            xs.append(risers[net]["x"])
        if level.startswith("o"):
            xs += [x for strip, columns in placed for x, item in columns if isinstance(item, Node) and item.net == net]
        metal, half = ("Metal1", METAL1 / 2) if level.startswith("t") else ("Metal2", METAL2 / 2)
        rect(cell, metal, min(xs) - CAP, y - half, max(xs) + CAP, y + half)

    # Rise on Metal2 from the nmos landing to the pmos landing, with a cut on every track of the net
    links = {}
    for net, riser in risers.items():
        x = riser["x"]
        links[net] = x
        stops = [riser["nmos"], riser["pmos"]]
        for cut_y in stops:
            cut(cell, x, cut_y, lower="h" if riser["gate"] else "v")
        for (kind, level, track), _ in tracks.items():
            if track == net and level.startswith("t"):
                levels = P_LEVELS if kind == "pmos" else N_LEVELS
                cut(cell, x, levels[level])
        if net in middle:
            cut(cell, x, middle[net])
        top = TOP if net in tops else max(stops) + CAP
        rect(cell, "Metal2", x - METAL2 / 2, min(stops) - CAP, x + METAL2 / 2, top)

    return Core(cell, width, links)


def flop(layout):
    """The flip-flop core with its CLK track from edge to edge, D in at the left and Q out at the right."""
    drawn = core(layout, FLOP, f"{NAME}_core", tops=("Q", "QB"), middle={"CLK": CLOCK_Y, "D": DATA_Y})
    cell, width, links = drawn.cell, drawn.width, drawn.links

    # Run CLK along the middle and bring D down its track
    rect(cell, "Metal1", 0, CLOCK_Y - METAL1 / 2, width, CLOCK_Y + METAL1 / 2)
    rect(cell, "Metal1", D_TURN - CAP, DATA_Y - METAL1 / 2, links["D"] + CAP, DATA_Y + METAL1 / 2)
    cut(cell, D_TURN, DATA_Y, upper="h")
    rect(cell, "Metal2", 0, DATA_Y - METAL2 / 2, D_TURN + CAP, DATA_Y + METAL2 / 2)

    # Take Q out to the right edge at the height of D
    rect(cell, "Metal2", links["Q"] - METAL2 / 2, DATA_Y - METAL2 / 2, width, DATA_Y + METAL2 / 2)
    return drawn


def rings(layout, cell, left, right, prefix):
    """An ntap ring round the pmos row and a ptap ring round the nmos row, from left to right."""
    ntap = ring(layout, db.DBox(left - RING_SIDE, P_RING[0], right + RING_SIDE, P_RING[1]),
                ring_width("ntap"), "ntap", name=f"{prefix}_ring_pmos")
    ptap = ring(layout, db.DBox(left - RING_SIDE, N_RING[0], right + RING_SIDE, N_RING[1]),
                ring_width("ptap"), "ptap", name=f"{prefix}_ring_nmos")
    for drawn in (ntap, ptap):
        cell.insert(db.DCellInstArray(drawn.cell.cell_index(), db.DTrans()))
    return ntap, ptap


def edges(left, right):
    """Outer x of the rings drawn between left and right."""
    band = ring_width("ntap")
    return left - RING_SIDE - band, right + RING_SIDE + band


def draw(layout):
    cell = layout.create_cell(NAME)
    drawn = flop(layout)
    cell.insert(db.DCellInstArray(drawn.cell.cell_index(), db.DTrans()))
    ntap, ptap = rings(layout, cell, 0, drawn.width, NAME)
    left, right = edges(0, drawn.width)

    # Carry CLK, D and Q out to the cell edges
    clock = rect(cell, "Metal1", left, CLOCK_Y - METAL1 / 2, right, CLOCK_Y + METAL1 / 2)
    data = rect(cell, "Metal2", left, DATA_Y - METAL2 / 2, D_TURN + CAP, DATA_Y + METAL2 / 2)
    q_x = drawn.links["Q"]
    output = rect(cell, "Metal2", q_x - METAL2 / 2, DATA_Y - METAL2 / 2, right, DATA_Y + METAL2 / 2)
    qb_x = drawn.links["QB"]
    inverse = db.DBox(qb_x - METAL2 / 2, P_EDGE, qb_x + METAL2 / 2, TOP)

    # Label every port in the top cell
    shapes = {
        "D": ("Metal2", data), "CLK": ("Metal1", clock), "Q": ("Metal2", output), "QB": ("Metal2", inverse),
        "VDD": ("Metal1", ntap.port("TAP").box), "VSS": ("Metal1", ptap.port("TAP").box),
    }
    ports = []
    for name in PORTS:
        metal, box = shapes[name]
        x = box.left + 0.2 if name in ("D", "CLK", "VDD", "VSS") else box.center().x
        label(cell, f"{metal}.text", name, x, box.center().y)
        ports.append(Port(name, metal, box))
    return Drawn(cell, ports)
