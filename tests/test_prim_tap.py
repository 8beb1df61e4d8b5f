"""ptap1 primitive and guard ring"""

import klayout.db as db
import pytest

from annulus import tech
from annulus.layout import ParameterError, new_layout
from annulus.prims import DEVICES
from annulus.prims.npn import npn
from annulus.prims.tap import RING_WIDTH, TAP_MIN, XOR_GRID, check, pcell_params, ptap, ring, ring_spacing


def shapes(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def region(box):
    return db.Region(box.to_itype(tech.DBU))


# ptap


def test_tap_port_is_the_metal_pin():
    print("ptap: port of the minimum tap")
    layout = new_layout()
    drawn = ptap(layout)
    assert [(port.name, port.layer) for port in drawn.ports] == [("TAP", "Metal1")]
    pin = region(drawn.port("TAP").box)
    assert (shapes(drawn.cell, "Metal1.pin") ^ pin).is_empty()
    assert (shapes(drawn.cell, "Metal1") & pin).area() == pin.area()


@pytest.mark.parametrize("w, l, count", [(0.78, 0.78, 4), (0.78, 20.0, 2 * 58), (1.5, 1.505, 16)])
def test_tap_contacts(w, l, count):
    print(f"ptap: contacts of {w} x {l}")
    layout = new_layout()
    cell = ptap(layout, w=w, l=l).cell
    contacts = shapes(cell, "Cont")
    assert contacts.count() == count
    assert contacts.inside(shapes(cell, "Activ")).count() == count
    assert shapes(cell, "Cont").space_check(round(tech.RULES["Cnt.b"] / tech.DBU)).is_empty()


@pytest.mark.parametrize("w, l", [(TAP_MIN, TAP_MIN), (TAP_MIN, 50.0), (0.785, 0.78)])
def test_tap_sizes_inside_the_range(w, l):
    print(f"ptap: {w} x {l} accepted")
    check(w=w, l=l)


@pytest.mark.parametrize("name, value, words", [("w", 0.775, "minimum"), ("l", 0.775, "minimum"), ("w", 0.0, "minimum"),
                                                ("w", 0.782, "grid"), ("l", 1.0001, "grid")])
def test_tap_sizes_outside_the_range(name, value, words):
    print(f"ptap: {name} {value} refused")
    with pytest.raises(ParameterError, match=f"{name} = .*{words}"):
        ptap(new_layout(), **{name: value})


@pytest.mark.parametrize("name, value", [("w", "0.78u"), ("l", None), ("w", False), ("l", float("inf"))])
def test_tap_garbled_input(name, value):
    print(f"ptap: {name} {value!r} refused")
    with pytest.raises(ParameterError, match=name):
        check(**{name: value})


def test_tap_pcell_parameters_and_grid():
    print("ptap: PCell parameters and XOR grid")
    assert pcell_params(w=0.785, l=20.0) == {"w": "0.785u", "l": "20u"}
    for params in XOR_GRID:
        check(**params)
    assert len(XOR_GRID) >= 6
    assert {"w": TAP_MIN, "l": TAP_MIN} in XOR_GRID
    assert any(params["l"] / params["w"] >= 10 for params in XOR_GRID)
    assert DEVICES["ptap"].grid() is XOR_GRID


# Ring

INNER = db.DBox(-1.0, -0.5, 3.0, 2.0)


def test_ring_default_width():
    print("ring: default width")
    assert RING_WIDTH == pytest.approx(0.36)
    assert ring_spacing("ptap") == pytest.approx(0.31)


@pytest.mark.parametrize("width", [RING_WIDTH, 0.805])
@pytest.mark.parametrize("name", ["Metal1", "Activ", "pSD"])
def test_ring_is_closed(name, width):
    print(f"ring: {name} of a {width} um ring is one closed loop")
    layout = new_layout()
    cell = ring(layout, INNER, width=width).cell
    loops = shapes(cell, name).merged()
    assert loops.count() == 1
    loop = next(iter(loops.each()))
    assert loop.holes() == 1
    hole = db.Region(db.Polygon(list(loop.each_point_hole(0))))
    assert hole.covering(region(INNER)).count() == 1


def test_ring_encloses_the_inner_box():
    print("ring: the band lies outside the inner box")
    layout = new_layout()
    cell = ring(layout, INNER).cell
    outline = db.Region(cell.bbox())
    inside = region(INNER)
    for name in ("pSD", "Activ", "Cont", "Metal1"):
        assert (shapes(cell, name) & inside).is_empty()
    assert cell.dbbox() == INNER.enlarged(RING_WIDTH, RING_WIDTH)
    assert ((outline - inside) ^ shapes(cell, "pSD")).is_empty()


def test_ring_contacts_on_every_side():
    print("ring: contacts in the diffusion and under the metal")
    layout = new_layout()
    cell = ring(layout, INNER).cell
    contacts = shapes(cell, "Cont")
    sides = [db.DBox(INNER.left, -9, INNER.right, INNER.bottom), db.DBox(INNER.left, INNER.top, INNER.right, 9),
             db.DBox(-9, INNER.bottom, INNER.left, INNER.top), db.DBox(INNER.right, INNER.bottom, 9, INNER.top)]
    for side in sides:
        assert contacts.interacting(region(side)).count() >= 2
    enclosure = round(tech.RULES["Cnt.c"] / tech.DBU)
    assert contacts.inside(shapes(cell, "Activ").sized(-enclosure)).count() == contacts.count()
    endcap = round(tech.RULES["M1.c1"] / tech.DBU)
    assert contacts.inside(shapes(cell, "Metal1").sized(-endcap)).count() == contacts.count()
    assert contacts.space_check(round(tech.RULES["Cnt.b"] / tech.DBU)).is_empty()


def test_ring_port_is_ring_metal():
    print("ring: port TAP")
    layout = new_layout()
    drawn = ring(layout, INNER, name="guard")
    assert drawn.cell.name == "guard"
    port = drawn.port("TAP")
    assert port.layer == "Metal1"
    assert (shapes(drawn.cell, "Metal1") & region(port.box)).area() == region(port.box).area()


def test_ring_spacing_keeps_the_npn_tie_apart():
    print("ring: spacing to an npn13G2, and one grid step less")
    space = round(0.31 / tech.DBU)
    for cut, clean in ((0.0, True), (tech.GRID, False)):
        layout = new_layout()
        device = npn(layout, nx=2)
        inner = device.cell.dbbox().enlarged(ring_spacing("ptap") - cut)
        guard = ring(layout, inner).cell
        implant = shapes(guard, "pSD").separation_check(shapes(device.cell, "pSD"), space)
        assert implant.is_empty() == clean
        activ = round(tech.RULES["Act.b"] / tech.DBU)
        assert shapes(guard, "Activ").separation_check(shapes(device.cell, "Activ"), activ).is_empty()


@pytest.mark.parametrize("inner, width, words", [
    (INNER, -0.36, "width = -0.36 um is under"),
    (INNER, 0.355, "width = 0.355 um is under"),
    (INNER, 0.402, "grid"),
    (INNER, "wide", "width"),
    (INNER, None, "width"),
    (db.DBox(), RING_WIDTH, "empty"),
    (db.DBox(1.0, 1.0, 1.0, 3.0), RING_WIDTH, "empty"),
    (db.DBox(0, 0, 0.305, 2.0), RING_WIDTH, "narrower"),
    (db.DBox(0, 0, 0.45, 0.45), RING_WIDTH, "area"),
    (db.DBox(0, 0, 1.002, 1.0), RING_WIDTH, "grid"),
    ((0, 0, 1, 1), RING_WIDTH, "DBox"),
    (None, RING_WIDTH, "DBox"),
])
def test_ring_bad_arguments(inner, width, words):
    print(f"ring: inner {inner}, width {width!r} refused")
    with pytest.raises(ParameterError, match=words):
        ring(new_layout(), inner, width=width)


def test_ring_accepts_its_limits():
    print("ring: smallest hole and width accepted")
    for inner in (db.DBox(0, 0, 0.5, 0.5), db.DBox(0, 0, 0.31, 0.81)):
        layout = new_layout()
        assert ring(layout, inner).cell.dbbox() == inner.enlarged(RING_WIDTH, RING_WIDTH)


@pytest.mark.parametrize("kind, words", [("ntap", "ntap rings come with the ntap primitive"), ("nwell", "kind")])
def test_ring_kinds(kind, words):
    print(f"ring: kind {kind} refused")
    with pytest.raises(ParameterError, match=words):
        ring(new_layout(), INNER, kind=kind)
    with pytest.raises(ParameterError, match=words):
        ring_spacing(kind)
