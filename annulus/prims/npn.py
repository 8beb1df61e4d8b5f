"""npn13G2 transistor"""

import math

import klayout.db as db

from ..layout import Drawn, Port, layer, polygon, rect, require, unique_name

# The kit's npn13G2 model covers these emitter counts and one emitter size
NX_MIN = 1
NX_MAX = 10
EMITTER_LENGTH = 0.9
EMITTER_WIDTH = 0.07

# The PCell repeats each emitter with its own tie rows at this step, in nm
STEP = 1850

XOR_GRID = [
    {"nx": 1},
    {"nx": 2},
    {"nx": 3},
    {"nx": 4},
    {"nx": 7},
    {"nx": 10},
]


def _number(name, value):
    real = isinstance(value, (int, float)) and not isinstance(value, bool)
    require(real and math.isfinite(value), f"npn {name} = {value!r} is not a number")
    return float(value)


def check(nx=1, le=EMITTER_LENGTH, we=EMITTER_WIDTH):
    nx = _number("nx", nx)
    le = _number("le", le)
    we = _number("we", we)
    require(nx == int(nx) and NX_MIN <= nx <= NX_MAX, f"npn nx = {nx:g} is not an integer from {NX_MIN} to {NX_MAX}")
    require(abs(le - EMITTER_LENGTH) < 1e-6,
            f"npn le = {le:g} um is not {EMITTER_LENGTH:g} um, the only npn13G2 emitter length")
    require(abs(we - EMITTER_WIDTH) < 1e-6,
            f"npn we = {we:g} um is not {EMITTER_WIDTH:g} um, the only npn13G2 emitter width")


def pcell_params(nx=1, le=EMITTER_LENGTH, we=EMITTER_WIDTH):
    return {"Nx": int(nx), "le": "0.9u", "we": "0.07u"}


def npn(layout, nx=1, le=EMITTER_LENGTH, we=EMITTER_WIDTH):
    check(nx, le, we)
    nx = int(nx)
    cell = layout.create_cell(unique_name(layout, f"npn_nx{nx}"))
    stretch = STEP * (nx - 1)

    def um(*values):
        return [value / 1000 for value in values]

    def box(name, x1, y1, x2, y2):
        return rect(cell, name, *um(x1, y1, x2, y2))

    def shape(name, points):
        polygon(cell, name, [um(x, y) for x, y in points])

    # Draw each emitter cell
    for index in range(nx):
        x = STEP * index
        for row in range(4):
            bottom = 510 - 410 * row
            box("Via1", x - 300, bottom, x - 110, bottom + 190)
            box("Via1", x + 110, bottom, x + 300, bottom + 190)
        box("Metal1", x - 350, -785, x + 350, 770)
        box("Cont", x - 825, 1050, x + 825, 1210)
        box("Cont", x - 760, -1220, x + 760, -1060)
        box("EmWind", x - 35, -450, x + 35, 450)
        box("HeatTrans", x - 85, -500, x + 85, 500)
        shape("Activ.mask", [(x + 925, 980), (x - 925, 980), (x - 925, -620), (x - 445, -620),
                             (x - 235, -830), (x + 235, -830), (x + 445, -620), (x + 925, -620)])
        box("Activ", x - 925, 980, x + 925, 1280)
        shape("nSD.block", [(x + 975, -2430), (x + 975, -900), (x + 555, -480), (x + 555, 690), (x + 305, 940),
                            (x - 305, 940), (x - 555, 690), (x - 555, -480), (x - 975, -900), (x - 975, -2430)])

    # Draw the terminal straps
    collector = (-925, 1020, stretch + 925, 1460) if nx > 1 else (-925, 1010, stretch + 925, 1250)
    box("Metal1", *collector)
    box("Metal1", -975, -1260, stretch + 975, -1020)
    box("Metal2", -925, -785, stretch + 925, 770)

    # Draw marker and tie ring
    box("TRANS", -2450, -2430, stretch + 2450, 2880)
    _ring(cell, "pSD", (-3350, -3330, stretch + 3350, 3780), (-2450, -2430, stretch + 2450, 2880))
    _ring(cell, "Activ", (-3150, -3130, stretch + 3150, 3580), (-2650, -2630, stretch + 2650, 3080))

    # Mark the pins
    pins = [("C", "Metal1", box("Metal1.pin", *collector)),
            ("B", "Metal1", box("Metal1.pin", -975, -1260, stretch + 975, -1020)),
            ("E", "Metal2", box("Metal2.pin", -745, -785, stretch + 745, 770))]

    # The kit's DRC finds the npn substrate tie by the npn13G2 label, so copy the PCell's labels.
    _text(cell, "TEXT", "npn13G2", 0.015, 2.31)
    for name, _, pin in pins:
        _text(cell, "TEXT", name, pin.center().x, pin.center().y)
    _text(cell, "TEXT", f"Ae={nx}*1*0.07*0.90", -1.977, -2.546, rotation=1)
    for index in range(nx):
        _text(cell, "HeatTrans", "npn13G2", STEP * index / 1000, 0)

    return Drawn(cell, [Port(name, metal, pin) for name, metal, pin in pins])


def _ring(cell, name, outer, inner):
    hull = db.DPolygon(db.DBox(*[value / 1000 for value in outer]))
    hull.insert_hole(db.DBox(*[value / 1000 for value in inner]))
    cell.shapes(layer(cell.layout(), name)).insert(hull)


def _text(cell, name, text, x, y, rotation=0):
    trans = db.DTrans(rotation, False, x, y)
    cell.shapes(layer(cell.layout(), name)).insert(db.DText(text, trans))
