"""Substrate taps and guard rings"""

import math

import klayout.db as db

from .. import tech
from ..layout import Drawn, ParameterError, Port, label, layer, number_text, on_grid, rect, require, unique_name

# Rule values missing from tech.RULES, in um
CONT_SPACE_ARRAY = 0.20  # Cnt.b1
CONT_IMPLANT = 0.09  # Cnt.g2
IMPLANT_SPACE = 0.31  # pSD.b
IMPLANT_HOLE = 0.25  # pSD.l, in um2
BLOCK_IMPLANT_SPACE = 0.31  # nSDB.c
NPN_TIE_ENCLOSURE = 0.20  # npnG2.c

# How far the npn13G2 PCell draws its nSD:block inside its own pSD outline, in um
NPN_BLOCK_INSET = 0.90

# The PCell's ptap1_minLW, for both sides
TAP_MIN = 0.78

# The PCell widens the contact space to Cnt.b1 from this many rows and columns on
ARRAY_ROWS = 4

XOR_GRID = [
    {"w": 0.78, "l": 0.78},
    {"w": 0.785, "l": 0.795},
    {"w": 1.12, "l": 0.78},
    {"w": 0.78, "l": 20.0},
    {"w": 1.5, "l": 1.505},
    {"w": 1.455, "l": 1.795},
    {"w": 2.0, "l": 0.9},
    {"w": 3.0, "l": 2.2},
    {"w": 10.0, "l": 10.0},
]

KINDS = ("ptap", "ntap")


def _nm(value):
    return round(value * 1000)


def _um(*values):
    return [value / 1000 for value in values]


def _down(value):
    """Round a length in nm down to the grid."""
    step = _nm(tech.GRID)
    return value // step * step


def _number(owner, name, value):
    real = isinstance(value, (int, float)) and not isinstance(value, bool)
    require(real and math.isfinite(value), f"{owner} {name} = {value!r} is not a number")
    return float(value)


def check(w=TAP_MIN, l=TAP_MIN):
    for name, value in (("w", w), ("l", l)):
        value = _number("ptap", name, value)
        require(value >= TAP_MIN - 1e-9, f"ptap {name} = {value:g} um is under the kit's minimum of {TAP_MIN:g} um")
        require(on_grid(value), f"ptap {name} = {value:g} um is off the {tech.GRID:g} um grid")


def pcell_params(w=TAP_MIN, l=TAP_MIN):
    return {"w": number_text(w), "l": number_text(l)}


def _contact_columns(span, space):
    size, enclosure = _nm(tech.RULES["Cnt.a"]), _nm(tech.RULES["Cnt.c"])
    # The extra 1 nm is the PCell's rounding margin, which adds a contact where it just fits
    return (span - 2 * enclosure + space + 1) // (size + space)


def ptap(layout, w=TAP_MIN, l=TAP_MIN):
    check(w, l)
    cell = layout.create_cell(unique_name(layout, "ptap"))
    width, length = _nm(w), _nm(l)
    size, enclosure = _nm(tech.RULES["Cnt.a"]), _nm(tech.RULES["Cnt.c"])
    endcap, implant = _nm(tech.RULES["M1.c1"]), _nm(tech.RULES["pSD.c1"])

    # Count the contact array
    space = _nm(tech.RULES["Cnt.b"])
    columns, rows = _contact_columns(width, space), _contact_columns(length, space)
    if columns >= ARRAY_ROWS and rows >= ARRAY_ROWS:
        space = _nm(CONT_SPACE_ARRAY)
        columns, rows = _contact_columns(width, space), _contact_columns(length, space)

    # Centre the array on the grid
    pitch = size + space
    left = _down((width - columns * pitch + space - 2 * enclosure) // 2) + enclosure
    bottom = _down((length - rows * pitch + space - 2 * enclosure) // 2) + enclosure
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, "Cont", *_um(x, y, x + size, y + size))

    # Cover the array with Metal1
    right, top = left + columns * pitch - space, bottom + rows * pitch - space
    rect(cell, "Metal1", *_um(left, bottom - endcap, right, top + endcap))
    pin = rect(cell, "Metal1.pin", *_um(left, bottom, right, top))

    # Draw diffusion, implant and marker
    rect(cell, "Activ", 0, 0, *_um(width, length))
    rect(cell, "pSD", *_um(-implant, -implant, width + implant, length + implant))
    rect(cell, "Substrate", 0, 0, *_um(width, length))

    # LVS finds a ptap1 only by its sub! label, so label the substrate as the PCell does.
    label(cell, "TEXT", "sub!", width / 2000, 0.01)
    label(cell, "Substrate", "sub!", width / 2000, 0.01)

    return Drawn(cell, [Port("TAP", "Metal1", pin)])


def _ring_width():
    """Narrowest ring band that holds one contact row, in nm."""
    contact = _nm(tech.RULES["Cnt.a"])
    enclosure = max(_nm(tech.RULES["Cnt.c"] + tech.RULES["pSD.c1"]), _nm(CONT_IMPLANT))
    band = max(contact + 2 * enclosure, _nm(tech.RULES["pSD.a"]))
    step = _nm(tech.GRID)
    return -(-band // step) * step


RING_WIDTH = _ring_width() / 1000


def _ring_kind(kind):
    if kind == "ntap":
        raise ParameterError("ntap rings come with the ntap primitive")
    require(kind == "ptap", f"ring kind = {kind!r} is not {' or '.join(KINDS)}")


def ring_spacing(kind="ptap"):
    """Clearance in um between a ring's inner box and the npn13G2 shapes it encloses.

    The enclosed npn13G2's outermost shape is the pSD of its own substrate tie, so pSD.b
    sets the clearance. The two Activ rings then lie pSD.c1 and npnG2.c further apart,
    which Act.b needs, and the npn's nSD:block lies NPN_BLOCK_INSET inside its pSD outline,
    which nSDB.c needs.
    """
    _ring_kind(kind)
    implant = tech.RULES["pSD.c1"]
    return max(IMPLANT_SPACE,
               tech.RULES["Act.b"] - implant - NPN_TIE_ENCLOSURE,
               BLOCK_IMPLANT_SPACE - NPN_BLOCK_INSET)


def check_ring(inner, width=RING_WIDTH, kind="ptap"):
    _ring_kind(kind)
    require(isinstance(inner, db.DBox), f"ring inner = {inner!r} is not a db.DBox in um")
    require(not inner.empty() and inner.width() > 0 and inner.height() > 0, f"ring inner = {inner} is an empty box")
    for value in (inner.left, inner.bottom, inner.right, inner.top):
        require(on_grid(value), f"ring inner = {inner} has an edge off the {tech.GRID:g} um grid")
    hole = IMPLANT_SPACE
    require(inner.width() >= hole - 1e-9 and inner.height() >= hole - 1e-9,
            f"ring inner = {inner} is narrower than the pSD space of {hole:g} um")
    require(inner.area() >= IMPLANT_HOLE - 1e-9,
            f"ring inner = {inner} encloses less than the pSD hole area of {IMPLANT_HOLE:g} um2")
    width = _number("ring", "width", width)
    require(width >= RING_WIDTH - 1e-9, f"ring width = {width:g} um is under the minimum of {RING_WIDTH:g} um")
    require(on_grid(width), f"ring width = {width:g} um is off the {tech.GRID:g} um grid")


def ring(layout, inner, width=RING_WIDTH, kind="ptap", name=None):
    """Closed guard ring whose band of the given width lies just outside inner.

    pSD covers the whole band, Activ sits pSD.c1 inside it, and one contact row runs
    round it under a Metal1 ring. The port TAP is the bottom side of the Metal1 ring.
    """
    check_ring(inner, width, kind)
    cell = layout.create_cell(unique_name(layout, name or f"ring_{kind}"))
    x0, y0, x1, y1 = (_nm(value) for value in (inner.left, inner.bottom, inner.right, inner.top))
    band = _nm(width)
    size, space = _nm(tech.RULES["Cnt.a"]), _nm(tech.RULES["Cnt.b"])
    enclosure, implant = _nm(tech.RULES["Cnt.c"]), _nm(tech.RULES["pSD.c1"])
    metal_inset = enclosure - _nm(tech.RULES["M1.c1"])
    pitch = size + space

    def annulus(name, start, stop):
        hull = db.DPolygon(db.DBox(*_um(x0 - stop, y0 - stop, x1 + stop, y1 + stop)))
        hull.insert_hole(db.DBox(*_um(x0 - start, y0 - start, x1 + start, y1 + start)))
        cell.shapes(layer(layout, name)).insert(hull)

    # Draw the three bands
    annulus("pSD", 0, band)
    annulus("Activ", implant, band - implant)
    annulus("Metal1", implant + metal_inset, band - implant - metal_inset)

    # Centre the row across the band
    near = implant + enclosure + _down((band - 2 * implant - 2 * enclosure - size) // 2)
    far = near + size

    def spread(start, stop):
        count = (stop - start + space) // pitch
        offset = _down((stop - start - count * pitch + space) // 2)
        return [start + offset + index * pitch for index in range(max(count, 0))]

    # Run the bottom and top rows through the corners
    reach = band - implant - enclosure
    for x in spread(x0 - reach, x1 + reach):
        rect(cell, "Cont", *_um(x, y0 - far, x + size, y0 - near))
        rect(cell, "Cont", *_um(x, y1 + near, x + size, y1 + far))

    # Fill the sides between rows
    for y in spread(y0 - near + space, y1 + near - space):
        rect(cell, "Cont", *_um(x0 - far, y, x0 - near, y + size))
        rect(cell, "Cont", *_um(x1 + near, y, x1 + far, y + size))

    # Take the bottom metal side as port
    outer = band - implant - metal_inset
    tap = db.DBox(*_um(x0 - outer, y0 - outer, x1 + outer, y0 - implant - metal_inset))
    return Drawn(cell, [Port("TAP", "Metal1", tap)])
