"""Substrate and well taps and guard rings"""

import math

import klayout.db as db

from .. import tech
from ..layout import Drawn, Port, label, layer, number_text, on_grid, rect, require, unique_name

# Rule values missing from tech.RULES, in um
CONT_SPACE_ARRAY = 0.20  # Cnt.b1
CONT_IMPLANT = 0.09  # Cnt.g2
IMPLANT_SPACE = 0.31  # pSD.b
IMPLANT_HOLE = 0.25  # pSD.l, in um2
BLOCK_IMPLANT_SPACE = 0.31  # nSDB.c
NPN_TIE_ENCLOSURE = 0.20  # npnG2.c
WELL_ACTIV_ENCLOSURE = 0.31  # NW.c
WELL_TIE_ENCLOSURE = 0.24  # NW.e
IMPLANT_NTAP_SPACE = 0.03  # pSD.d1
IMPLANT_NTAP_CONT_SPACE = 0.09  # Cnt.g1
ACTIV_HOLE = 0.15  # Act.e, in um2
TIE_REACH = 6.00  # LU.d

# How far the npn13G2 PCell draws its nSD:block inside its own pSD outline, in um
NPN_BLOCK_INSET = 0.90

# How far the sg13_lv_pmos PCell draws its pSD inside its NWell outline, at the gate ends, in um
PMOS_IMPLANT_INSET = 0.01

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


def check_sides(owner, sides, minimum, maximum=math.inf):
    """Refuse tap sides, given as (name, um) pairs, outside the kit's range or off the grid."""
    for name, value in sides:
        value = _number(owner, name, value)
        require(value >= minimum - 1e-9, f"{owner} {name} = {value:g} um is under the kit's minimum of {minimum:g} um")
        require(value <= maximum + 1e-9, f"{owner} {name} = {value:g} um is over the kit's maximum of {maximum:g} um")
        require(on_grid(value), f"{owner} {name} = {value:g} um is off the {tech.GRID:g} um grid")


def check(w=TAP_MIN, l=TAP_MIN):
    check_sides("ptap", (("w", w), ("l", l)), TAP_MIN)


def pcell_params(w=TAP_MIN, l=TAP_MIN):
    return {"w": number_text(w), "l": number_text(l)}


def _contact_columns(span, space):
    size, enclosure = _nm(tech.RULES["Cnt.a"]), _nm(tech.RULES["Cnt.c"])
    # The extra 1 nm is the PCell's rounding margin, which adds a contact where it just fits
    return (span - 2 * enclosure + space + 1) // (size + space)


def contact_array(cell, width, length):
    """Draw the tap PCells' contact array on a width x length nm diffusion; return its box in nm."""
    size, enclosure = _nm(tech.RULES["Cnt.a"]), _nm(tech.RULES["Cnt.c"])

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
    return left, bottom, left + columns * pitch - space, bottom + rows * pitch - space


def ptap(layout, w=TAP_MIN, l=TAP_MIN):
    check(w, l)
    cell = layout.create_cell(unique_name(layout, "ptap"))
    width, length = _nm(w), _nm(l)
    endcap, implant = _nm(tech.RULES["M1.c1"]), _nm(tech.RULES["pSD.c1"])
    left, bottom, right, top = contact_array(cell, width, length)

    # Cover the array with Metal1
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


def _ntap_ring_width():
    """Narrowest ntap band, n+ Activ round one contact row and NW.e of NWell beyond it, in nm."""
    activ = max(_nm(tech.RULES["Cnt.a"] + 2 * tech.RULES["Cnt.c"]), _nm(tech.RULES["Act.a"]))
    return activ + _nm(WELL_TIE_ENCLOSURE)


RING_WIDTH = _ring_width() / 1000
RING_WIDTHS = {"ptap": RING_WIDTH, "ntap": _ntap_ring_width() / 1000}

# Widest ntap band whose Activ reaches no further than LU.d beyond its contact row, in um
NTAP_RING_MAX = (_nm(tech.RULES["Cnt.a"]) + 2 * _nm(TIE_REACH) + _nm(WELL_TIE_ENCLOSURE)) / 1000


def _ring_kind(kind):
    require(kind in KINDS, f"ring kind = {kind!r} is not {' or '.join(KINDS)}")


def ring_width(kind="ptap"):
    """Narrowest band in um of a ring of the given kind."""
    _ring_kind(kind)
    return RING_WIDTHS[kind]


def ring_spacing(kind="ptap"):
    """Clearance in um between a ring's inner box and the devices it encloses.

    A ptap ring encloses npn13G2 devices. Their outermost shape is the pSD of their own
    substrate tie, so pSD.b sets the clearance. The two Activ rings then lie pSD.c1 and
    npnG2.c further apart, which Act.b needs, and the npn's nSD:block lies NPN_BLOCK_INSET
    inside its pSD outline, which nSDB.c needs.

    An ntap ring encloses sg13_lv_pmos devices, whose outline is their NWell. Their wells
    merge with the ring's NWell plate, so no well rule binds. Their pSD comes within
    PMOS_IMPLANT_INSET of the outline at the gate ends and faces the ring's n+ Activ, which
    starts at the inner box, so pSD.d1 sets the clearance. Cnt.g1 to the ring's contacts and
    Act.b to the pmos Activ, which lies NW.c inside the outline, are met with it.
    """
    _ring_kind(kind)
    if kind == "ntap":
        return round(max(IMPLANT_NTAP_SPACE - PMOS_IMPLANT_INSET,
                         IMPLANT_NTAP_CONT_SPACE - PMOS_IMPLANT_INSET - tech.RULES["Cnt.c"],
                         tech.RULES["Act.b"] - WELL_ACTIV_ENCLOSURE), 3)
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

    # Keep the hole of the pSD band, or of the ntap ring's Activ band, legal
    if kind == "ptap":
        name, space, hole = "pSD", IMPLANT_SPACE, IMPLANT_HOLE
    else:
        name, space, hole = "Activ", tech.RULES["Act.b"], ACTIV_HOLE
    require(inner.width() >= space - 1e-9 and inner.height() >= space - 1e-9,
            f"ring inner = {inner} is narrower than the {name} space of {space:g} um")
    require(inner.area() >= hole - 1e-9,
            f"ring inner = {inner} encloses less than the {name} hole area of {hole:g} um2")

    width = _number("ring", "width", width)
    minimum = RING_WIDTHS[kind]
    advice = "" if kind == "ptap" else f"; pass width=ring_width({kind!r}) or more"
    require(width >= minimum - 1e-9, f"ring width = {width:g} um is under the minimum of {minimum:g} um{advice}")
    if kind == "ntap":
        require(width <= NTAP_RING_MAX + 1e-9,
                f"ring width = {width:g} um is over the maximum of {NTAP_RING_MAX:g} um, "
                f"where the Activ would reach more than {TIE_REACH:g} um beyond its contacts")
    require(on_grid(width), f"ring width = {width:g} um is off the {tech.GRID:g} um grid")


def ring(layout, inner, width=RING_WIDTH, kind="ptap", name=None):
    """Closed guard ring whose band of the given width lies just outside inner.

    In a ptap ring pSD covers the whole band and Activ sits pSD.c1 inside it. In an ntap
    ring the Activ runs from inner out to NW.e short of the band's edge, and one NWell plate
    covers the band and all of inner, so that the wells of enclosed pmos devices merge with
    it. An ntap ring is never narrower than ring_width("ntap"), so pass its width. Either
    way one contact row runs round the Activ under a Metal1 ring. The port TAP is the bottom
    side of the Metal1 ring.

    LU.a keeps pmos diffusion within 20 um of an NWell tie, so an ntap ring whose inner box
    is wider than 40 um both ways needs ntap1 ties inside as well.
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

    # Draw the implant band or the well plate
    if kind == "ptap":
        start, stop = implant, band - implant
        annulus("pSD", 0, band)
    else:
        start, stop = 0, band - _nm(WELL_TIE_ENCLOSURE)
        rect(cell, "NWell", *_um(x0 - band, y0 - band, x1 + band, y1 + band))

    # Draw the diffusion and metal bands
    annulus("Activ", start, stop)
    annulus("Metal1", start + metal_inset, stop - metal_inset)

    # Centre the row across the Activ band
    near = start + enclosure + _down((stop - start - 2 * enclosure - size) // 2)
    far = near + size

    def spread(first, last):
        count = (last - first + space) // pitch
        offset = _down((last - first - count * pitch + space) // 2)
        return [first + offset + index * pitch for index in range(max(count, 0))]

    # Run the bottom and top rows through the corners
    reach = stop - enclosure
    for x in spread(x0 - reach, x1 + reach):
        rect(cell, "Cont", *_um(x, y0 - far, x + size, y0 - near))
        rect(cell, "Cont", *_um(x, y1 + near, x + size, y1 + far))

    # Fill the sides between rows
    for y in spread(y0 - near + space, y1 + near - space):
        rect(cell, "Cont", *_um(x0 - far, y, x0 - near, y + size))
        rect(cell, "Cont", *_um(x1 + near, y, x1 + far, y + size))

    # Take the bottom metal side as port
    outer = stop - metal_inset
    tap = db.DBox(*_um(x0 - outer, y0 - outer, x1 + outer, y0 - start - metal_inset))
    return Drawn(cell, [Port("TAP", "Metal1", tap)])
