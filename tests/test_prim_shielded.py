"""Shielded route primitive"""

import klayout.db as db
import pytest

from annulus import tech
from annulus.layout import ParameterError, new_layout
from annulus.prims.shielded import MARGIN, PAD, WIDTH, shielded_route
from annulus.route import STACK_PAD
from geometry import shapes

STRAIGHT = [(0, 0), (20, 0)]
BENT = [(0, 0), (10, 0), (10, 6), (-4, 6)]
GRID = round(tech.GRID / tech.DBU)


def nm(value):
    return round(value / tech.DBU)


def draw(path, **kwargs):
    layout = new_layout()
    return layout, shielded_route(layout, path, **kwargs)




def region(box):
    return db.Region(box.to_itype(tech.DBU))


def split(layout, drawn, name, point):
    """Shield band and the drop pad on one metal, told apart by the pad's point."""
    metal = shapes(drawn.cell, name)
    probe = db.Region(db.Box(nm(point[0]) - 1, nm(point[1]) - 1, nm(point[0]) + 1, nm(point[1]) + 1))
    pads = metal.interacting(probe)
    return metal - pads, pads


@pytest.mark.parametrize("path", [STRAIGHT, BENT], ids=["straight", "bent"])
def test_shield_is_the_route_grown_by_the_margin(path):
    print(f"shielded: route of {len(path) - 1} segment(s) on Metal3 over Metal2")
    layout, drawn = draw(path)
    route, shield = shapes(drawn.cell, "Metal3"), shapes(drawn.cell, "Metal2")
    assert not route.is_empty()
    assert (route - shield).is_empty()

    # Compare the band with the route grown by the margin, whose default sizing keeps square corners
    assert (route.sized(nm(MARGIN)) ^ shield).is_empty()
    assert not (route.sized(nm(MARGIN) + GRID) - shield).is_empty()


def test_shield_above_the_route_covers_it():
    print("shielded: Metal2 route under a Metal4 shield")
    layout, drawn = draw(BENT, layer="m2", shield="m4")
    route, shield = shapes(drawn.cell, "Metal2"), shapes(drawn.cell, "Metal4")
    assert (route.sized(nm(MARGIN)) ^ shield).is_empty()
    assert shapes(drawn.cell, "Metal3").is_empty()


@pytest.mark.parametrize("path, end", [(STRAIGHT, "A"), (BENT, "B")])
def test_drop_leaves_only_the_pad_hole(path, end):
    print(f"shielded: end {end} drops from Metal3 to Metal1 through the Metal2 shield")
    layout, drawn = draw(path, drops={end: "m1"})
    point = path[0] if end == "A" else path[-1]
    shield, pads = split(layout, drawn, "Metal2", point)
    assert pads.count() == 1
    assert pads.bbox() == region(db.DBox(*point, *point).enlarged(STACK_PAD / 2)).bbox()

    # Hold the shield exactly Mn.b off the pad, so the hole is no larger than the rule
    space = nm(tech.RULES["Mn.b"])
    hole = pads.sized(space)
    assert (shield & hole).is_empty()
    assert not (shield & pads.sized(space + GRID)).is_empty()
    band = shapes(drawn.cell, "Metal3").sized(nm(MARGIN))
    assert (band - hole - shield).is_empty()
    assert shield.space_check(space).is_empty()
    assert shield.width_check(nm(tech.RULES["Mn.a"])).is_empty()

    # Excuse Mn.b and one grid step round the pad, as the shields check does
    uncovered = shapes(drawn.cell, "Metal3") - shield - pads.sized(space + GRID)
    assert uncovered.is_empty()
    assert (shapes(drawn.cell, "Metal3") - shield - pads.sized(space - GRID)).area() > 0

    # Land the via stack on Metal1 at the port
    port = drawn.port(end)
    assert port.layer == "Metal1"
    assert (region(port.box) - shapes(drawn.cell, "Metal1")).is_empty()
    assert shapes(drawn.cell, "Via1").count() == 1 and shapes(drawn.cell, "Via2").count() == 1


def test_narrow_band_keeps_a_ring_round_the_hole():
    print("shielded: minimum width and a one-step margin still ring the hole with Mn.a")
    layout, drawn = draw(STRAIGHT, width=0.2, margin=0.005, drops={"A": "m1"})
    shield, pads = split(layout, drawn, "Metal2", STRAIGHT[0])
    assert shield.count() == 1
    assert not (db.Region(shield.bbox()) - shield).interacting(pads).is_empty()
    assert shield.width_check(nm(tech.RULES["Mn.a"])).is_empty()
    assert shield.space_check(nm(tech.RULES["Mn.b"])).is_empty()
    assert (shapes(drawn.cell, "Metal3") - shield - pads.sized(nm(tech.RULES["Mn.b"]) + GRID)).is_empty()


@pytest.mark.parametrize("layer, shield, target", [("m4", "m2", "m3"), ("m3", "m4", "m1")])
def test_drop_that_misses_the_shield_makes_no_hole(layer, shield, target):
    print(f"shielded: route on {layer}, shield on {shield}, drop to {target}")
    layout, drawn = draw(STRAIGHT, layer=layer, shield=shield, drops={"A": target})
    metal = tech.METALS[shield][0]
    band = shapes(drawn.cell, tech.METALS[layer][0]).sized(nm(MARGIN))
    assert (band - shapes(drawn.cell, metal)).is_empty()


def test_ports():
    print("shielded: A, B and SHIELD ports")
    layout, drawn = draw(BENT, drops={"A": "m1"})
    assert [(port.name, port.layer) for port in drawn.ports] == [("A", "Metal1"), ("B", "Metal3"), ("SHIELD", "Metal2")]
    half = WIDTH / 2
    assert drawn.port("B").box == db.DBox(-4 - half, 6 - half, -4 + half, 6 + half)

    # Hold the shield port on solid shield, clear of the hole, on the longest segment
    shield, pads = split(layout, drawn, "Metal2", BENT[0])
    piece = region(drawn.port("SHIELD").box)
    assert (piece - shield).is_empty()
    assert drawn.port("SHIELD").box.width() == pytest.approx(14 + 2 * (half + MARGIN))


@pytest.mark.parametrize("kwargs", [
    {"width": 0.2},
    {"layer": "m1", "shield": "m2", "width": 0.16},
    {"margin": 0.005},
    {"path": [(0, 0), (0.005, 0)]},
    {"path": [(0, 0), (0.045, 0)], "drops": {"A": "m1"}},
    {"path": [(0, 0), (1.1, 0)], "drops": {"A": "m1", "B": "m1"}},
    {"layer": "m5", "shield": "m1", "drops": {"B": "m4"}},
])
def test_accepts_just_inside(kwargs):
    print(f"shielded: {kwargs} accepted")
    arguments = {"path": STRAIGHT, **kwargs}
    layout, drawn = draw(**arguments)
    assert drawn.port("SHIELD").box.width() >= PAD


@pytest.mark.parametrize("kwargs, words", [
    ({"layer": "m6"}, "layer = 'm6' is not one of"),
    ({"layer": "tm1", "shield": "m5"}, "layer = 'tm1'"),
    ({"shield": "nokit"}, "shield = 'nokit'"),
    ({"shield": "m3"}, "route's own layer"),
    ({"path": [(0, 0), (5, 0.005)]}, "not Manhattan"),
    ({"path": [(0, 0)]}, "at least 2"),
    ({"path": [(0, 0), (0, 0)]}, "too short"),
    ({"path": [(0, 0), (0.04, 0)], "drops": {"A": "m1"}}, "too short"),
    ({"path": [(0, 0), (1.095, 0)], "drops": {"A": "m1", "B": "m1"}}, "too short"),
    ({"path": [(0, 0), (5, 0.002)]}, "grid"),
    ({"width": 0.195}, "under the Metal3 minimum of 0.2 um"),
    ({"layer": "m1", "shield": "m2", "width": 0.155}, "under the Metal1 minimum of 0.16 um"),
    ({"width": 0.302}, "width = 0.302 um is off the 0.005 um grid"),
    ({"width": 0.305}, "edges off the 0.005 um grid"),
    ({"margin": 0}, "margin = 0 um is under one"),
    ({"margin": 0.503}, "margin = 0.503 um is off"),
    ({"drops": {"C": "m1"}}, "drop end = 'C'"),
    ({"drops": {"A": "m2"}}, "shield layer m2"),
    ({"drops": {"A": "m4"}}, "does not go below"),
    ({"drops": {"A": "nokit"}}, "drop A = 'nokit'"),
])
def test_refuses_just_past(kwargs, words):
    print(f"shielded: {kwargs} refused")
    arguments = {"path": STRAIGHT, **kwargs}
    with pytest.raises(ParameterError, match=words):
        draw(**arguments)


@pytest.mark.parametrize("kwargs", [
    {"path": "route"},
    {"path": None},
    {"path": [(0, 0, 0), (1, 0, 0)]},
    {"path": [(0, 0), ("5u", 0)]},
    {"width": "0.3u"},
    {"margin": float("nan")},
    {"width": True},
])
def test_refuses_garbled_input(kwargs):
    print(f"shielded: garbled {kwargs} refused")
    arguments = {"path": STRAIGHT, **kwargs}
    with pytest.raises(ParameterError):
        draw(**arguments)
