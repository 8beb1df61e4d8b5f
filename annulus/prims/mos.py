"""MOS transistors"""

import math
from dataclasses import dataclass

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

# Rule values missing from tech.RULES, in nm
IMPLANT_ACTIV = 180  # pSD.c
IMPLANT_GATE = 300  # pSD.i
WELL_ACTIV = 310  # NW.c
THICK_OXIDE_ACTIV = 270  # TGO.a
THICK_OXIDE_GATE = 340  # TGO.c


@dataclass(frozen=True)
class Range:
    """Parameter range of one MOS device, lengths in um"""

    device: str
    finger_min: float
    finger_max: float
    length_min: float
    length_max: float
    gates_max: int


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
NMOS = Range("nmos", FINGER_MIN, FINGER_MAX, LENGTH_MIN, LENGTH_MAX, GATES_MAX)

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


def _number(device, name, value):
    real = isinstance(value, (int, float)) and not isinstance(value, bool)
    require(real and math.isfinite(value), f"{device} {name} = {value!r} is not a number")
    return float(value)


def limit(limits, w, l, ng):
    """Refuse parameters outside a device's range or that its PCell draws without contacts."""
    device = limits.device
    w = _number(device, "w", w)
    l = _number(device, "l", l)
    ng = _number(device, "ng", ng)
    require(ng == int(ng) and 1 <= ng <= limits.gates_max,
            f"{device} ng = {ng:g} is not an integer from 1 to {limits.gates_max}")
    require(on_grid(w), f"{device} w = {w:g} um is off the {tech.GRID:g} um grid")
    require(on_grid(l), f"{device} l = {l:g} um is off the {tech.GRID:g} um grid")
    require(limits.length_min <= l <= limits.length_max,
            f"{device} l = {l:g} um is outside {limits.length_min:g} to {limits.length_max:g} um")

    finger = w / ng
    require(limits.finger_min <= finger <= limits.finger_max,
            f"{device} w/ng = {finger:g} um is outside {limits.finger_min:g} to {limits.finger_max:g} um")
    require(on_grid(finger), f"{device} w/ng = {finger:g} um is off the {tech.GRID:g} um grid")
    require(finger >= SMALL_FINGER or on_grid(finger, SMALL_FINGER_STEP),
            f"{device} w/ng = {finger:g} um is under {SMALL_FINGER:g} um and off the {SMALL_FINGER_STEP:g} um step")


def check(w, l, ng):
    limit(NMOS, w, l, ng)


def pcell_params(w, l, ng):
    return {"w": number_text(w), "l": number_text(l), "ng": str(int(ng))}


def nmos(layout, w, l, ng=1):
    check(w, l, ng)
    return draw(layout, "nmos", w, l, int(ng))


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


def draw(layout, kind, w, l, ng, pmos=False, thick_oxide=False):
    """Draw a MOS transistor of checked parameters as the nmos, pmos or nmosHV PCell does."""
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
    straps, gates, rows = [], [], []
    pitch = CONT + 2 * gate_space + length
    for index in range(ng + 1):
        left = CONT_ACTIV + index * pitch
        right = left + CONT
        straps.append(rect(cell, "Metal1", um(left), um(bottom), um(right), um(top)))
        for y in contacts:
            rect(cell, "Cont", um(left), um(y), um(right), um(y + CONT))
        rows.append(rect(cell, "Activ", um(left - CONT_ACTIV), 0, um(right + CONT_ACTIV), um(CONT_ROW)))

    # Draw gate fingers
    for index in range(ng):
        left = CONT_ACTIV + CONT + gate_space + index * pitch
        box = (um(left), um(offset - GATE_ACTIV), um(left + length), um(offset + width + GATE_ACTIV))
        gates.append(rect(cell, "GatPoly", *box))
        rect(cell, "HeatTrans", *box)

    # Draw the channel diffusion
    end = ng * pitch + CONT_ROW
    rect(cell, "Activ", 0, um(offset), um(end), um(offset + width))

    if pmos:
        # Draw the implant and the minimum well. The PCell widens the well over narrow
        # fingers by half the contact-row overhang plus half a grid step, rounded down.
        rect(cell, "pSD", um(-IMPLANT_ACTIV), um(offset - IMPLANT_GATE),
             um(end + IMPLANT_ACTIV), um(offset + width + IMPLANT_GATE))
        well = max(_down(CONT_ROW - width + round(tech.GRID * 1000), 2), 0)
        rect(cell, "NWell", um(-WELL_ACTIV), um(offset - WELL_ACTIV - well),
             um(end + WELL_ACTIV), um(offset + width + WELL_ACTIV + well))

        # The pmos PCell marks its bulk pin with a Substrate box over the last contact
        # row and puts nothing on the pin layers. Copy both, since the box covers no
        # gate and so leaves the device to the kit's LVS.
        cell.shapes(layer(layout, "Substrate")).insert(rows[-1])
    else:
        # Mark the first source, drain and gate as the PCell does
        cell.shapes(layer(layout, "Metal1.pin")).insert(straps[0])
        cell.shapes(layer(layout, "Metal1.pin")).insert(straps[1])
        cell.shapes(layer(layout, "GatPoly.pin")).insert(gates[0])

    # Draw the thick gate oxide around diffusion and gates
    if thick_oxide:
        rect(cell, "ThickGateOx", um(-THICK_OXIDE_ACTIV), gates[0].bottom - um(THICK_OXIDE_GATE),
             um(end + THICK_OXIDE_ACTIV), gates[0].top + um(THICK_OXIDE_GATE))

    # Ports list the first S, G and D, then every further strap and finger under the same names
    ports = [Port("S", "Metal1", straps[0]), Port("G", "GatPoly", gates[0]), Port("D", "Metal1", straps[1])]
    ports += [Port("D" if index % 2 else "S", "Metal1", box) for index, box in enumerate(straps) if index > 1]
    ports += [Port("G", "GatPoly", box) for box in gates[1:]]
    return Drawn(cell, ports)
