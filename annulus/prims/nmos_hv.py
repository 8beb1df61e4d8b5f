"""sg13_hv_nmos transistor"""

from .mos import Range, draw, limit, pcell_params

# Limits in um. The minimums are the PCell's nmosHV_minW and nmosHV_minL, which the
# valid range of sg13g2_moshv_parm.lib and rule Gat.a3 repeat. The maximums are that
# valid range and the kit's nmosHV_maxNG.
RANGE = Range("nmos_hv", finger_min=0.3, finger_max=10.0, length_min=0.45, length_max=10.0, gates_max=100)

XOR_GRID = [
    {"w": 0.3, "l": 0.45, "ng": 1},
    {"w": 0.305, "l": 0.45, "ng": 1},
    {"w": 0.64, "l": 0.45, "ng": 1},
    {"w": 1.0, "l": 0.5, "ng": 1},
    {"w": 1.2, "l": 0.45, "ng": 2},
    {"w": 0.915, "l": 0.6, "ng": 3},
    {"w": 2.01, "l": 0.45, "ng": 2},
    {"w": 5.0, "l": 1.0, "ng": 5},
    {"w": 10.0, "l": 2.0, "ng": 1},
    {"w": 40.0, "l": 3.5, "ng": 4},
    {"w": 1000.0, "l": 10.0, "ng": 100},
]


def check(w, l, ng):
    limit(RANGE, w, l, ng)


def nmos_hv(layout, w, l, ng=1):
    check(w, l, ng)
    return draw(layout, "nmos_hv", w, l, int(ng), thick_oxide=True)


__all__ = ["RANGE", "XOR_GRID", "check", "nmos_hv", "pcell_params"]
