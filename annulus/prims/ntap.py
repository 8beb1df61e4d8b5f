"""NWell taps"""

import klayout.db as db

from .. import tech
from ..layout import Drawn, Port, label, number_text, rect, unique_name
from .tap import WELL_TIE_ENCLOSURE, _nm, _um, check_sides, contact_array

# The PCell's ntap1_minLW and ntap1_maxLW, for both sides
TAP_MIN = 0.78
TAP_MAX = 10000.0

# NWell.pin, which tech.LAYERS does not name
WELL_PIN = (31, 2)

XOR_GRID = [
    {"w": 0.78, "l": 0.78},
    {"w": 0.785, "l": 0.795},
    {"w": 1.0, "l": 1.0},
    {"w": 1.12, "l": 0.78},
    {"w": 0.78, "l": 20.0},
    {"w": 1.5, "l": 1.505},
    {"w": 1.455, "l": 1.795},
    {"w": 3.0, "l": 2.2},
    {"w": 10.0, "l": 10.0},
    {"w": TAP_MAX, "l": 0.78},
]


def check(w=TAP_MIN, l=TAP_MIN):
    check_sides("ntap", (("w", w), ("l", l)), TAP_MIN, TAP_MAX)


def pcell_params(w=TAP_MIN, l=TAP_MIN):
    return {"w": number_text(w), "l": number_text(l)}


def ntap(layout, w=TAP_MIN, l=TAP_MIN):
    check(w, l)
    cell = layout.create_cell(unique_name(layout, "ntap"))
    width, length = _nm(w), _nm(l)
    endcap, well = _nm(tech.RULES["M1.c1"]), _nm(WELL_TIE_ENCLOSURE)
    left, bottom, right, top = contact_array(cell, width, length)

    # Cover the array with Metal1, pin and all, as the PCell does
    metal = rect(cell, "Metal1", *_um(left, bottom - endcap, right, top + endcap))
    rect(cell, "Metal1.pin", *_um(left, bottom - endcap, right, top + endcap))

    # Draw nSD-free diffusion, well, well pin and buried layer
    rect(cell, "Activ", 0, 0, *_um(width, length))
    rect(cell, "NWell", *_um(-well, -well, width + well, length + well))
    cell.shapes(layout.layer(*WELL_PIN)).insert(db.DBox(*_um(0, 0, width, length)))
    rect(cell, "nBuLay", *_um(-well, -well, width + well, length + well))

    # LVS finds an ntap1 only by its well label, so label the well as the PCell does.
    label(cell, "TEXT", "well", width / 2000, 0.01)
    label(cell, "NWell", "well", width / 2000, 0.01)

    return Drawn(cell, [Port("TAP", "Metal1", metal)])
