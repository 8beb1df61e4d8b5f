"""MIM capacitor"""

import math

from .. import tech
from ..layout import Drawn, Port, rect, require, on_grid, unique_name, number_text

# Via array of the kit's cmim PCell, in nm. Its Vmim cuts take the TopVia1 size and the
# PCell's fixed cont_dist of 0.84 um between them.
VIA = round(tech.RULES["TV1.a"] * 1000)
VIA_SPACE = 840
VIA_PITCH = VIA + VIA_SPACE
VIA_INSET = round(tech.RULES["Mim.d"] * 1000)
TOP_OVER = round(tech.RULES["TV1.d"] * 1000)
BOTTOM_OVER = round(tech.RULES["Mim.c"] * 1000)

# Limits in um. Under 2.4 um a side holds one row of Vmim, whose top plate the PCell draws
# 1.26 um wide, under TM1.a, so the least side is 2.4 um rather than the kit's cmim_minLW of
# 1.14 um, and the least area stays far above Mim.f. The other limits are the kit's cmim_maxLW,
# the largest MIM area of rule Mim.g in um2, and the kit's cmim_maxC in F.
SIDE_MIN = 2.4
SIDE_MAX = 1000.0
AREA_MAX = tech.RULES["Mim.g"]
CAPACITANCE_MAX = 8e-12

# The kit's typical cmim_caspec in F/um2, cmim_cpspec in F/um and cmim_lwd in um
AREA_SPEC = 1.5e-15
PERIMETER_SPEC = 40e-18
SIDE_DELTA = 0.01

XOR_GRID = [
    {"w": 2.4, "l": 2.4},
    {"w": 2.405, "l": 3.665},
    {"w": 2.4, "l": 1000.0},
    {"w": 3.2, "l": 5.005},
    {"w": 6.99, "l": 6.99},
    {"w": 10.0, "l": 10.0},
    {"w": 12.345, "l": 7.5},
    {"w": 40.0, "l": 25.0},
    {"w": 72.965, "l": 72.965},
]


def _number(name, value):
    real = isinstance(value, (int, float)) and not isinstance(value, bool)
    require(real and math.isfinite(value), f"cmim {name} = {value!r} is not a number")
    return float(value)


def _nm(value):
    return round(value * 1000)


def _text(value):
    return f"{value:.10g}"


def _formula(w, l):
    width, length = w + SIDE_DELTA, l + SIDE_DELTA
    return width * length * AREA_SPEC + 2 * (width + length) * PERIMETER_SPEC


def check(w, l):
    w = _number("w", w)
    l = _number("l", l)
    for name, value in (("w", w), ("l", l)):
        require(on_grid(value), f"cmim {name} = {_text(value)} um is off the {tech.GRID:g} um grid")
        require(value >= SIDE_MIN - 1e-9,
                f"cmim {name} = {_text(value)} um is under {SIDE_MIN:g} um, where the PCell's top plate "
                f"over one row of Vmim is narrower than TM1.a")
        require(value <= SIDE_MAX + 1e-9, f"cmim {name} = {_text(value)} um is over the kit's maximum of {SIDE_MAX:g} um")

    # Compare the area in nm2, where it is exact
    area = _nm(w) * _nm(l)
    require(area <= round(AREA_MAX * 1e6),
            f"cmim w x l = {_text(area / 1e6)} um2 is over {AREA_MAX:g} um2, the largest MIM area (Mim.g)")
    value = _formula(w, l)
    require(value <= CAPACITANCE_MAX,
            f"cmim C = {value * 1e12:.4g} pF at w = {_text(w)} um, l = {_text(l)} um is over the kit's maximum of "
            f"{CAPACITANCE_MAX * 1e12:g} pF")


def pcell_params(w, l):
    return {"w": number_text(w), "l": number_text(l)}


def capacitance(w, l):
    """Nominal capacitance in F, with the PCell's formula and typical values."""
    check(w, l)
    return _formula(w, l)


def _vias(side):
    """First cut offset and count of cuts along one side of side nm, as the PCell centres them."""
    count = (side - 2 * VIA_INSET + VIA_SPACE) // VIA_PITCH
    span = count * VIA_PITCH - VIA_SPACE + 2 * VIA_INSET

    # The PCell rounds the margin down to the grid, so an odd leftover goes to the far side
    step = _nm(tech.GRID)
    offset = (side - span) // (2 * step) * step
    return offset, count


def cmim(layout, w, l):
    check(w, l)
    cell = layout.create_cell(unique_name(layout, "cmim"))
    width, length = _nm(w), _nm(l)

    def box(name, x1, y1, x2, y2):
        return rect(cell, name, x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000)

    # Draw the Vmim array
    x_offset, columns = _vias(width)
    y_offset, rows = _vias(length)
    left, bottom = x_offset + VIA_INSET, y_offset + VIA_INSET
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * VIA_PITCH, bottom + row * VIA_PITCH
            box("Vmim", x, y, x + VIA, y + VIA)

    # Cover the array with the top plate, which may reach past the dielectric
    right, top = left + columns * VIA_PITCH - VIA_SPACE, bottom + rows * VIA_PITCH - VIA_SPACE
    plus = box("TopMetal1", left - TOP_OVER, bottom - TOP_OVER, right + TOP_OVER, top + TOP_OVER)

    # Draw the dielectric on its bottom plate
    box("MIM", 0, 0, width, length)
    minus = box("Metal5", -BOTTOM_OVER, -BOTTOM_OVER, width + BOTTOM_OVER, length + BOTTOM_OVER)

    return Drawn(cell, [Port("PLUS", "TopMetal1", plus), Port("MINUS", "Metal5", minus)])
