"""sg13_lv_pmos transistor"""

from .mos import Range, draw, limit, pcell_params

# Limits in um. The minimums are the PCell's pmos_minW and pmos_minL, the maximums
# the valid range of sg13g2_moslv_parm.lib and the kit's pmos_maxNG.
RANGE = Range("pmos", finger_min=0.15, finger_max=10.0, length_min=0.13, length_max=10.0, gates_max=100)

XOR_GRID = [
    {"w": 0.15, "l": 0.13, "ng": 1},
    {"w": 0.29, "l": 0.13, "ng": 1},
    {"w": 0.3, "l": 0.13, "ng": 1},
    {"w": 0.64, "l": 0.13, "ng": 1},
    {"w": 1.0, "l": 0.13, "ng": 1},
    {"w": 0.74, "l": 0.13, "ng": 2},
    {"w": 0.915, "l": 0.35, "ng": 3},
    {"w": 2.01, "l": 0.15, "ng": 2},
    {"w": 2.0, "l": 0.5, "ng": 2},
    {"w": 5.0, "l": 1.0, "ng": 5},
    {"w": 10.0, "l": 2.0, "ng": 4},
    {"w": 1000.0, "l": 10.0, "ng": 100},
]


def check(w, l, ng):
    limit(RANGE, w, l, ng)


def pmos(layout, w, l, ng=1):
    check(w, l, ng)
    return draw(layout, "pmos", w, l, int(ng), pmos=True)


__all__ = ["RANGE", "XOR_GRID", "check", "pcell_params", "pmos"]
