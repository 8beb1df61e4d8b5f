"""Wires and vias"""

import klayout.db as db

from . import tech
from .layout import rect

CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1"}
ORDER = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# Cut size and the endcap that every landing pad gets on all four sides
CUT = tech.RULES["V1.a"]
ENDCAP = max(tech.RULES["V1.c1"], tech.RULES["Vn.c1"])

# TopVia1 is larger, and TopMetal1 must be at least TM1.a wide over it
TOP_CUT = tech.RULES["TV1.a"]
TOP_LOWER = TOP_CUT + 2 * tech.RULES["TV1.c"]
TOP_UPPER = max(TOP_CUT + 2 * tech.RULES["TV1.d"], tech.RULES["TM1.a"])

# Metal2 pads that land nothing but a stack need Mn.d area, 0.39 x 0.39 gives 0.152 um2
STACK_PAD = 0.39


def square(cell, name, x, y, size):
    half = size / 2
    return rect(cell, name, x - half, y - half, x + half, y + half)


def via(cell, lower, upper, x, y):
    """One cut between adjacent metals with a landing pad on each."""
    cut = CUTS[(lower, upper)]
    if cut == "TopVia1":
        square(cell, cut, x, y, TOP_CUT)
        square(cell, lower, x, y, max(TOP_LOWER, STACK_PAD))
        square(cell, upper, x, y, TOP_UPPER)
        return
    square(cell, cut, x, y, CUT)
    square(cell, lower, x, y, CUT + 2 * ENDCAP)
    square(cell, upper, x, y, CUT + 2 * ENDCAP)


def stack(cell, bottom, top, x, y):
    """Cuts from bottom metal up to top metal at one point."""
    first, last = ORDER.index(bottom), ORDER.index(top)
    for index in range(first, last):
        via(cell, ORDER[index], ORDER[index + 1], x, y)
    for middle in ORDER[first + 1:last]:
        square(cell, middle, x, y, STACK_PAD)


def wire(cell, metal, points, width):
    """Manhattan path through points, each segment squared off by half its width."""
    half = width / 2
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        boxes.append(rect(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
    return boxes


def bound(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total
