"""MOS transistors"""

import math

from .. import tech
from ..layout import Drawn, Port, layer, rect, require, on_grid, unique_name, number_text



def _nm(rule):
    return round(tech.RULES[rule] * 1000)


# Rules the kit's MOS PCells use, in nm
CONT = _nm("Cnt.a")
CONT_SPACE = _nm("Cnt.b")
CONT_ACTIV = _nm("Cnt.c")
GATE_CONT = _nm("Cnt.f")
GATE_ACTIV = _nm("Gat.c")
GATE_ACTIV_SPACE = _nm("Gat.d")
METAL_ENDCAP = _nm("M1.c1")
CONT_ROW = 2 * CONT_ACTIV + CONT
CONT_PITCH = CONT + CONT_SPACE

# Limits in um. The minimums are the PCell's Wmin and Lmin, the maximums the valid
# range of sg13g2_moslv_parm.lib and the kit's nmos_maxNG.
FINGER_MIN = 0.15
FINGER_MAX = 10.0
LENGTH_MIN = 0.13
LENGTH_MAX = 10.0
GATES_MAX = 100
# Narrower fingers that are not on this step get no contacts from the PCell
SMALL_FINGER = 0.3
SMALL_FINGER_STEP = 0.01

XOR_GRID = [
    {"w": 0.15, "l": 0.13, "ng": 1},
    {"w": 0.29, "l": 0.13, "ng": 1},
    {"w": 0.3, "l": 0.13, "ng": 1},
    {"w": 1.0, "l": 0.13, "ng": 1},
    {"w": 0.74, "l": 0.13, "ng": 2},
    {"w": 0.915, "l": 0.35, "ng": 3},
    {"w": 2.01, "l": 0.15, "ng": 2},
    {"w": 2.0, "l": 0.5, "ng": 2},
    {"w": 5.0, "l": 1.0, "ng": 5},
    {"w": 10.0, "l": 2.0, "ng": 4},
    {"w": 1000.0, "l": 10.0, "ng": 100},
]


def _number(name, value):
    real = isinstance(value, (int, float)) and not isinstance(value, bool)
    require(real and math.isfinite(value), f"nmos {name} = {value!r} is not a number")
    return float(value)


def check(w, l, ng):
    w = _number("w", w)
    l = _number("l", l)
    ng = _number("ng", ng)
    require(ng == int(ng) and 1 <= ng <= GATES_MAX, f"nmos ng = {ng:g} is not an integer from 1 to {GATES_MAX}")
    require(on_grid(w), f"nmos w = {w:g} um is off the {tech.GRID:g} um grid")
    require(on_grid(l), f"nmos l = {l:g} um is off the {tech.GRID:g} um grid")
    require(LENGTH_MIN <= l <= LENGTH_MAX, f"nmos l = {l:g} um is outside {LENGTH_MIN:g} to {LENGTH_MAX:g} um")

    finger = w / ng
    require(FINGER_MIN <= finger <= FINGER_MAX,
            f"nmos w/ng = {finger:g} um is outside {FINGER_MIN:g} to {FINGER_MAX:g} um")
    require(on_grid(finger), f"nmos w/ng = {finger:g} um is off the {tech.GRID:g} um grid")
    require(finger >= SMALL_FINGER or on_grid(finger, SMALL_FINGER_STEP),
            f"nmos w/ng = {finger:g} um is under {SMALL_FINGER:g} um and off the {SMALL_FINGER_STEP:g} um step")


def pcell_params(w, l, ng):
    return {"w": number_text(w), "l": number_text(l), "ng": str(int(ng))}


def nmos(layout, w, l, ng=1):
    check(w, l, ng)
    return _mos(layout, "nmos", w, l, int(ng))


# Round down to the grid as the PCells do
def _down(numerator, denominator=1):
    step = round(tech.GRID * 1000)
    return numerator // (step * denominator) * step


# Spread contacts over a row as the PCells do
def _contacts(height):
    count = (height - 2 * CONT_ACTIV + CONT_SPACE) // CONT_PITCH
    if count == 1:
        return [_down(height - CONT, 2)]
    return [_down(CONT_ACTIV * (count - 1) + row * (height - CONT_ROW), count - 1) for row in range(count)]


def _mos(layout, kind, w, l, ng):
    cell = layout.create_cell(unique_name(layout, f"{kind}_ng{ng}"))
    width = round(w * 1000) // ng
    length = round(l * 1000)

    # Centre narrow fingers on the contact rows
    offset = _down(CONT_ROW - width, 2) if width < CONT_ROW else 0
    gate_space = GATE_ACTIV_SPACE + CONT_ACTIV if width < CONT_ROW else GATE_CONT

    # Place the Metal1 strap ends around the contact column
    count = max((width - 2 * CONT_ACTIV + CONT_SPACE) // CONT_PITCH, 1)
    first = CONT_ACTIV + offset + _down(width - 2 * CONT_ACTIV - count * CONT - (count - 1) * CONT_SPACE, 2)
    bottom = min(first - METAL_ENDCAP, offset)
    top = max(first + CONT + (count - 1) * CONT_PITCH + METAL_ENDCAP, width + offset)
    contacts = _contacts(width + 2 * offset)

    def um(value):
        return value / 1000

    # Draw straps, contacts and contact-row diffusion
    straps, gates = [], []
    pitch = CONT + 2 * gate_space + length
    for index in range(ng + 1):
        left = CONT_ACTIV + index * pitch
        right = left + CONT
        straps.append(rect(cell, "Metal1", um(left), um(bottom), um(right), um(top)))
        for y in contacts:
            rect(cell, "Cont", um(left), um(y), um(right), um(y + CONT))
        rect(cell, "Activ", um(left - CONT_ACTIV), 0, um(right + CONT_ACTIV), um(CONT_ROW))

    # Draw gate fingers
    for index in range(ng):
        left = CONT_ACTIV + CONT + gate_space + index * pitch
        box = (um(left), um(offset - GATE_ACTIV), um(left + length), um(offset + width + GATE_ACTIV))
        gates.append(rect(cell, "GatPoly", *box))
        rect(cell, "HeatTrans", *box)

    # Draw the channel diffusion
    rect(cell, "Activ", 0, um(offset), um(ng * pitch + CONT_ROW), um(offset + width))

    # Mark the first source, drain and gate as the PCell does
    cell.shapes(layer(layout, "Metal1.pin")).insert(straps[0])
    cell.shapes(layer(layout, "Metal1.pin")).insert(straps[1])
    cell.shapes(layer(layout, "GatPoly.pin")).insert(gates[0])

    # Ports list the first S, G and D, then every further strap and finger under the same names
    ports = [Port("S", "Metal1", straps[0]), Port("G", "GatPoly", gates[0]), Port("D", "Metal1", straps[1])]
    ports += [Port("D" if index % 2 else "S", "Metal1", box) for index, box in enumerate(straps) if index > 1]
    ports += [Port("G", "GatPoly", box) for box in gates[1:]]
    return Drawn(cell, ports)
