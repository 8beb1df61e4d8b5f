"""Unsalicided p+ poly resistor"""

import math

import klayout.db as db

from .. import tech
from ..layout import Drawn, Port, layer, require, on_grid, unique_name, number_text

HEATRES = tech.LAYERS["HeatRes"]

# Rules the kit's rppd PCell uses, in nm
SAL_OVER = 200
SAL_SPACE = 200
SAL_CONT = 200
PSD_OVER = 180
HEAD = 230
CONT = 160
CONT_POLY = 70
METAL_OVER = 70
METAL_ENDCAP = 50

# Poly space between bends, fixed at the PCell's default
POLY_SPACE = 0.18
# The PCell fails on an even bend count at this poly space or more
WIDE_SPACE = SAL_OVER + SAL_SPACE

# Limits in um. The minimums are the PCell's Wmin and Lmin (rule Rppd.a), the
# maximums the kit's rppd_maxW, rppd_maxL and rppd_maxB in sg13g2_tech.json.
WIDTH_MIN = 0.5
WIDTH_MAX = 1000.0
LENGTH_MIN = 0.5
LENGTH_MAX = 1000.0
BENDS_MAX = 100

# Typical values of the PCell's Rspec and Rzspec, and the rppdG2_lwd width delta.
# The kit's Rkspec is 0 ohm per contact, so the contact bars add nothing.
SHEET = 260.0
HEAD_SPEC = 35.0
WIDTH_DELTA = 0.006
KAPPA = 1.85

XOR_GRID = [
    {"w": 0.5, "l": 0.5, "b": 0},
    {"w": 0.5, "l": 20.0, "b": 0},
    {"w": 10.0, "l": 2.0, "b": 0},
    {"w": 0.5, "l": 0.5, "b": 1},
    {"w": 2.345, "l": 7.5, "b": 1},
    {"w": 0.5, "l": 0.5, "b": 2},
    {"w": 1.0, "l": 0.81, "b": 2},
    {"w": 1.2, "l": 5.0, "b": 2},
    {"w": 0.75, "l": 3.0, "b": 5},
    {"w": 3.0, "l": 12.0, "b": 8},
    {"w": 0.5, "l": 1.0, "b": 100},
    {"w": 1000.0, "l": 1000.0, "b": 3},
]


def _number(name, value):
    real = isinstance(value, (int, float)) and not isinstance(value, bool)
    require(real and math.isfinite(value), f"rppd {name} = {value!r} is not a number")
    return float(value)


def _nm(value):
    return round(value * 1000)


def _shortening(width, stripes, space):
    """Head push and stripe shortening in nm, both 0 where the PCell keeps the heads at the body.

    With three or more stripes and no room for SalBlock between them, the PCell moves both
    heads out past the bends and shortens every stripe to keep the total length.
    """
    if space >= WIDE_SPACE or stripes <= 2:
        return 0, 0
    push = width + SAL_OVER
    step = round(tech.GRID * 1000)

    # Round down to the grid with the PCell's 0.001 grid step slack, then add a step
    return push, (2000 * push + step * stripes) // (1000 * step * stripes) * step + step


def check(w, l, b=0):
    w = _number("w", w)
    l = _number("l", l)
    b = _number("b", b)
    require(b == int(b) and 0 <= b <= BENDS_MAX, f"rppd b = {b:g} is not an integer from 0 to {BENDS_MAX}")
    require(on_grid(w), f"rppd w = {w:g} um is off the {tech.GRID:g} um grid")
    require(on_grid(l), f"rppd l = {l:g} um is off the {tech.GRID:g} um grid")
    require(WIDTH_MIN <= w <= WIDTH_MAX, f"rppd w = {w:g} um is outside {WIDTH_MIN:g} to {WIDTH_MAX:g} um")
    require(LENGTH_MIN <= l <= LENGTH_MAX, f"rppd l = {l:g} um is outside {LENGTH_MIN:g} to {LENGTH_MAX:g} um")

    space = _nm(POLY_SPACE)
    require(b % 2 or b == 0 or space < WIDE_SPACE,
            f"rppd b = {b:g} is even, which the PCell cannot draw at ps = {POLY_SPACE:g} um; "
            f"use an odd b or ps under {WIDE_SPACE / 1000:g} um")

    # Refuse stripes that the pushed heads shorten to nothing, where the bends touch or overlap
    push, short = _shortening(_nm(w), int(b) + 1, space)
    least = (short + round(tech.GRID * 1000)) / 1000
    require(_nm(l) > short,
            f"rppd l = {l:g} um is under {least:g} um, the least at which the bends of w = {w:g} um "
            f"and b = {b:g} stay apart")


def pcell_params(w, l, b=0):
    return {"w": number_text(w), "l": number_text(l), "b": str(int(b)), "ps": number_text(POLY_SPACE)}


def resistance(w, l, b=0):
    """Nominal resistance in ohm, with the PCell's formula and typical values."""
    check(w, l, b)
    b = int(b)
    width = w + WIDTH_DELTA
    body = l * (b + 1) + (2 / KAPPA * width + POLY_SPACE) * b
    return SHEET * body / width + 2 * HEAD_SPEC / w


def rppd(layout, w, l, b=0):
    check(w, l, b)
    b = int(b)
    cell = layout.create_cell(unique_name(layout, f"rppd_b{b}"))
    width, length, space = _nm(w), _nm(l), _nm(POLY_SPACE)
    stripes = b + 1
    pitch = width + space
    end = stripes * pitch - space
    push, short = _shortening(width, stripes, space)
    body = length - short
    extra = stripes * short - 2 * push
    top = push + body + width

    def draw(target, x1, y1, x2, y2):
        index = layout.layer(*target) if isinstance(target, tuple) else layer(layout, target)
        box = db.DBox(min(x1, x2) / 1000, min(y1, y2) / 1000, max(x1, x2) / 1000, max(y1, y2) / 1000)
        cell.shapes(index).insert(box)
        return box

    def head(x, y, direction, psd_start=0):
        draw("GatPoly", x, y, x + width, y + direction * (SAL_CONT + HEAD))
        draw("pSD", x - PSD_OVER, y + psd_start, x + width + PSD_OVER,
             y + direction * (SAL_CONT + PSD_OVER + HEAD))
        draw("EXTBlock", x - PSD_OVER, y, x + width + PSD_OVER, y + direction * (SAL_CONT + PSD_OVER + HEAD))
        draw("Cont", x + CONT_POLY, y + direction * SAL_CONT, x + width - CONT_POLY,
             y + direction * (SAL_CONT + CONT))
        metal = (x + CONT_POLY - METAL_ENDCAP, y + direction * (SAL_CONT - METAL_OVER),
                 x + width - CONT_POLY + METAL_ENDCAP, y + direction * (SAL_CONT + CONT + METAL_OVER))
        draw("Metal1.pin", *metal)
        return draw("Metal1", *metal)

    def blocks(x1, y1, x2, y2, psd_y1=None, psd_y2=None):
        draw("SalBlock", x1 - SAL_OVER, y1, x2 + SAL_OVER, y2)
        draw("EXTBlock", x1 - SAL_OVER, y1, x2 + SAL_OVER, y2)
        draw("pSD", x1 - PSD_OVER, y1 if psd_y1 is None else psd_y1,
             x2 + PSD_OVER, y2 if psd_y2 is None else psd_y2)

    def resistor(x1, y1, x2, y2):
        draw("PolyRes", x1, y1, x2, y2)
        draw(HEATRES, x1, y1, x2, y2)

    # Draw the PLUS head below the first stripe
    plus = head(0, 0, -1, SAL_OVER - PSD_OVER if push else 0)

    # Cover the body and bends with SalBlock, EXTBlock and pSD
    if push:
        blocks(0, 0, end, top + SAL_OVER, SAL_OVER - PSD_OVER, top + PSD_OVER)
        last = end - width
        if stripes % 2:
            blocks(last, top + SAL_OVER, end, top + SAL_OVER + extra, top + PSD_OVER)
        else:
            blocks(last, -extra, end, 0, None, SAL_OVER - PSD_OVER)
    else:
        blocks(0, 0, end, length)
        if stripes == 2:
            blocks(0, length, end, length + width + SAL_OVER, None, length + width + PSD_OVER)

    # Draw the stripes and the bends between them
    for index in range(stripes):
        x = index * pitch
        bottom, upper = push, push + body
        if index == 0:
            bottom = 0

        # Stretch the last stripe to its head, with the rounding remainder of the shortening
        if index == stripes - 1 and index > 0:
            if index % 2:
                bottom = -extra
            else:
                upper = top + SAL_OVER + extra
        resistor(x, bottom, x + width, upper)

        # Bend to the next stripe, alternately at the top and the bottom
        if index < stripes - 1:
            y = push + body if index % 2 == 0 else push - width
            resistor(x, y, x + 2 * width + space, y + width)

    # Draw the MINUS head beyond the last stripe
    if stripes % 2:
        minus = head(end - width, top + SAL_OVER + extra if push else length, 1)
    else:
        minus = head(end - width, -extra, -1)

    return Drawn(cell, [Port("PLUS", "Metal1", plus), Port("MINUS", "Metal1", minus)])

