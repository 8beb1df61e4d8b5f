"""cap_cmim array in common-centroid order"""

import re
from pathlib import Path

import klayout.db as db

from .. import tech
from ..layout import Drawn, Port, label, new_layout, rect, require, unique_name, number_text
from ..route import via
from .cmim import check as check_unit, cmim

# The unit is 10 x 10 um, 151.9 fF. The array is a matched pair for a ratio, and the kit's
# mismatch model scales a 1 % area sigma by 1/sqrt(area in um2), so one unit varies by 0.1 % and
# the ratio of two halves of n units by 0.1 % x sqrt(2/n), 0.05 % for the 8 units of a 4x4 half.
# The TopMetal1 channels between columns are 8.2 um wide whatever the unit, so a smaller unit
# would spend most of the array on wiring.
UNIT = 10.0

# Largest array in units, dummies included. 256 units of 10 x 10 um hold about a seventh of the
# 174,800 um2 of MIM that the kit recommends for a whole chip (Mim.gR).
UNITS_MAX = 256

# TopMetal1 tracks and their spacing, in nm
TRACK = round(tech.RULES["TM1.a"] * 1000)
SPACE = round(tech.RULES["TM1.b"] * 1000)

# How far the BOT label sits inside the left edge of the Metal5 sheet, in nm
BOTTOM_LABEL = 300

HALVES = ("A", "B")


def _nm(value):
    return round(value * 1000)


def _box(value):
    return [_nm(edge) for edge in (value.left, value.bottom, value.right, value.top)]


def _rings(dummies):
    return f"{dummies} ring{'' if dummies == 1 else 's'} of dummies" if dummies else "no dummies"


def parse_units(text):
    """COLUMNSxROWS text as a (columns, rows) pair, for the command line."""
    found = re.fullmatch(r"\s*(-?\d+)\s*x\s*(-?\d+)\s*", str(text))
    require(found, f"cmim-array units = {text!r} is not COLUMNSxROWS, such as 4x4")
    return int(found.group(1)), int(found.group(2))


def check(units=(4, 4), centroid=True, dummies=1):
    require(isinstance(units, (tuple, list)) and len(units) == 2,
            f"cmim-array units = {units!r} is not a (columns, rows) pair")
    for name, value in zip(("columns", "rows"), units):
        require(isinstance(value, int) and not isinstance(value, bool), f"cmim-array {name} = {value!r} is not an integer")
        require(value >= 1, f"cmim-array {name} = {value} is under 1")
    require(isinstance(dummies, int) and not isinstance(dummies, bool), f"cmim-array dummies = {dummies!r} is not an integer")
    require(dummies >= 0, f"cmim-array dummies = {dummies} is negative")

    columns, rows = units
    sites = (columns + 2 * dummies) * (rows + 2 * dummies)
    require(sites <= UNITS_MAX,
            f"cmim-array {columns}x{rows} with {_rings(dummies)} has {sites} units, over the {UNITS_MAX} allowed")

    count = columns * rows
    if centroid:
        require(count % 4 == 0,
                f"cmim-array {columns}x{rows} has {count} units, which no common centroid splits: "
                f"the halves take whole pairs of units on opposite sides of the centre, so the count must be a multiple of 4")
    else:
        require(count % 2 == 0, f"cmim-array {columns}x{rows} has {count} units, which no two equal halves split")


def order(units=(4, 4), centroid=True):
    """Half of each active unit, keyed by (column, row) from the bottom left.

    In common-centroid order each unit and its image through the centre form a pair, and the
    pairs take A or B by a checkerboard over the lower half of the units. Otherwise A takes
    the left half in column order and B the right.
    """
    check(units, centroid, 0)
    columns, rows = units
    count = columns * rows
    halves = {}
    if not centroid:
        for index in range(count):
            column, row = divmod(index, rows)
            halves[(column, row)] = HALVES[index >= count // 2]
        return halves
    for index in range(count // 2):
        row, column = divmod(index, columns)
        half = HALVES[(row + column) % 2]
        halves[(column, row)] = half
        halves[(columns - 1 - column, rows - 1 - row)] = half
    return halves


def centroid_of(halves, half):
    places = [place for place, name in halves.items() if name == half]
    return (sum(column for column, _ in places) / len(places), sum(row for _, row in places) / len(places))


def cmim_array(layout, units=(4, 4), centroid=True, dummies=1, w=UNIT, l=UNIT, name="cmimarray"):
    check(units, centroid, dummies)
    check_unit(w, l)
    columns, rows = units
    halves = order(units, centroid)
    unit = cmim(layout, w, l)
    cell = layout.create_cell(unique_name(layout, name))

    # Space the columns for two tracks between plates, and the rows by one TopMetal1 space or Mim.b
    plate_left, plate_bottom, plate_right, plate_top = _box(unit.port("PLUS").box)
    pitch_x = plate_right - plate_left + 3 * SPACE + 2 * TRACK
    pitch_y = max(plate_top - plate_bottom + SPACE, _nm(l + tech.RULES["Mim.b"]))
    sites_x, sites_y = columns + 2 * dummies, rows + 2 * dummies

    def um(*values):
        return [value / 1000 for value in values]

    def box(name, x1, y1, x2, y2):
        return rect(cell, name, *um(x1, y1, x2, y2))

    def track_a(site):
        return site * pitch_x + plate_left - SPACE - TRACK // 2

    def track_b(site):
        return site * pitch_x + plate_right + SPACE + TRACK // 2

    def middle(site):
        return site * pitch_y + (plate_bottom + plate_top) // 2

    def stub(site_x, site_y, x):
        """TopMetal1 from the plate of a unit to the track or pad at x, across the plate's near edge."""
        left, right = site_x * pitch_x + plate_left, site_x * pitch_x + plate_right
        y = middle(site_y)
        if x < left:
            box("TopMetal1", x - TRACK // 2, y - TRACK // 2, left + TRACK, y + TRACK // 2)
        else:
            box("TopMetal1", right - TRACK, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)

    # Place every unit, dummies included
    for site_x in range(sites_x):
        for site_y in range(sites_y):
            cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(*um(site_x * pitch_x, site_y * pitch_y))))

    # Join the bottom plates in one Metal5 sheet
    metal5 = _box(unit.port("MINUS").box)
    sheet = box("Metal5", metal5[0], metal5[1], (sites_x - 1) * pitch_x + metal5[2], (sites_y - 1) * pitch_y + metal5[3])

    # Tie each active unit to the track of its half, A on its left and B on its right
    first, last = dummies, dummies + columns - 1
    for (column, row), half in halves.items():
        site_x, site_y = column + dummies, row + dummies
        stub(site_x, site_y, track_a(site_x) if half == "A" else track_b(site_x))

    # Run A tracks from the lowest active row up to a bus above the array, and B tracks down to a bus below
    top_edge = (sites_y - 1) * pitch_y + plate_top + SPACE
    bottom_edge = plate_bottom - SPACE
    low, high = middle(dummies) - TRACK // 2, middle(dummies + rows - 1) + TRACK // 2
    for site_x in range(first, last + 1):
        box("TopMetal1", track_a(site_x) - TRACK // 2, low, track_a(site_x) + TRACK // 2, top_edge)
        box("TopMetal1", track_b(site_x) - TRACK // 2, bottom_edge, track_b(site_x) + TRACK // 2, high)
    bus_a = box("TopMetal1", track_a(first) - TRACK // 2, top_edge, track_a(last) + TRACK // 2, top_edge + TRACK)
    bus_b = box("TopMetal1", track_b(first) - TRACK // 2, bottom_edge - TRACK, track_b(last) + TRACK // 2, bottom_edge)

    # Short each dummy's plates through a TopVia1 in the free track place beside it
    for site_x in range(sites_x):
        for site_y in range(sites_y):
            if first <= site_x <= last and dummies <= site_y < dummies + rows:
                continue
            if site_x < first or (site_x <= last and site_y >= dummies + rows):
                x = track_b(site_x)
            else:
                x = track_a(site_x)
            stub(site_x, site_y, x)
            via(cell, "Metal5", "TopMetal1", *um(x, middle(site_y)))

    # Label the ports in the top cell, BOT on the sheet's left margin
    ports = [Port("A", "TopMetal1", bus_a), Port("B", "TopMetal1", bus_b), Port("BOT", "Metal5", sheet)]
    for port in ports[:2]:
        label(cell, "TopMetal1.text", port.name, port.box.center().x, port.box.center().y)
    label(cell, "Metal5.text", "BOT", sheet.left + BOTTOM_LABEL / 1000, sheet.center().y)
    return Drawn(cell, ports)


def netlist(name, units, centroid, dummies, w, l):
    """Subcircuit with one cap_cmim line per unit, top plate first, and the dummies shorted to BOT."""
    columns, rows = units
    halves = order(units, centroid)
    size = f"w={number_text(w)} l={number_text(l)}"
    kind = "common-centroid" if centroid else "side-by-side"
    lines = [f"* {name}: {columns}x{rows} cap_cmim units of {w:g} x {l:g} um in {kind} order with {_rings(dummies)}, "
             f"written by annulus prim cmim-array",
             f".subckt {name} A B BOT"]
    for half in HALVES:
        count = sum(1 for owner in halves.values() if owner == half)
        for index in range(1, count + 1):
            lines.append(f"X{half}{index} {half} BOT cap_cmim {size}")
    dummy_count = (columns + 2 * dummies) * (rows + 2 * dummies) - columns * rows
    for index in range(1, dummy_count + 1):
        lines.append(f"XD{index} BOT BOT cap_cmim {size}")
    return "\n".join(lines + [".ends", ""])


def write(output, units=(4, 4), centroid=True, dummies=1, w=UNIT, l=UNIT):
    output = Path(output)
    name = output.stem
    layout = new_layout()
    drawn = cmim_array(layout, units=units, centroid=centroid, dummies=dummies, w=w, l=l, name=name)
    output.parent.mkdir(parents=True, exist_ok=True)
    print(f"cmim-array: writing {output} and {output.with_suffix('.spice')}")
    layout.write(str(output))
    output.with_suffix(".spice").write_text(netlist(drawn.cell.name, units, centroid, dummies, w, l))
    return drawn
