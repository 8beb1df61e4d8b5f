"""cmim primitive"""

import math

import klayout.db as db
import pytest

from annulus import tech
from annulus.layout import ParameterError, new_layout
from annulus.prims import DEVICES, cmim
from geometry import shapes


def draw(w, l):
    layout = new_layout()
    return layout, cmim.cmim(layout, w=w, l=l)




def test_ports_are_the_two_plates():
    print("cmim: ports of a 10 x 10 um capacitor")
    layout, drawn = draw(10.0, 10.0)
    assert [(port.name, port.layer) for port in drawn.ports] == [("PLUS", "TopMetal1"), ("MINUS", "Metal5")]
    assert drawn.port("PLUS").box == db.DBox(-0.04, -0.04, 10.04, 10.04)
    assert drawn.port("MINUS").box == db.DBox(-0.6, -0.6, 10.6, 10.6)


def test_plates_enclose_the_vias_and_the_dielectric():
    print("cmim: Vmim array, TV1.d and Mim.c on a 3.2 x 5.005 um capacitor")
    layout, drawn = draw(3.2, 5.005)
    vias = shapes(drawn.cell, "Vmim")
    assert vias.count() == 2 * 4
    dielectric = shapes(drawn.cell, "MIM")
    top = shapes(drawn.cell, "TopMetal1")
    bottom = shapes(drawn.cell, "Metal5")
    assert vias.inside(dielectric).count() == vias.count()
    assert (vias.sized(round(tech.RULES["TV1.d"] / tech.DBU)) - top).is_empty()
    assert (dielectric.sized(round(tech.RULES["Mim.c"] / tech.DBU)) - bottom).is_empty()

    # The PCell rounds the odd margin of the 5.005 um side down, so the plate sits 5 nm low
    assert drawn.port("PLUS").box == db.DBox(0.34, -0.02, 2.86, 5.02)


def test_pcell_params_are_kit_strings():
    assert cmim.pcell_params(w=6.99, l=72.965) == {"w": "6.99u", "l": "72.965u"}


def test_grid_is_legal_and_registered():
    grid = cmim.XOR_GRID
    assert len(grid) >= 6
    for params in grid:
        cmim.check(**params)
    assert {"w": cmim.SIDE_MIN, "l": cmim.SIDE_MIN} in grid
    assert any(params["l"] == cmim.SIDE_MAX for params in grid)
    assert any(params["w"] != params["l"] for params in grid)
    assert DEVICES["cmim"].grid() is grid
    assert DEVICES["cmim"].pcell == "cmim"


@pytest.mark.parametrize("w, l", [
    (2.4, 2.4),
    (2.4, 1000.0),
    (1000.0, 2.4),
    (72.965, 72.965),
    (75.0, 70.9),
])
def test_accepts_just_inside(w, l):
    print(f"cmim: {w} x {l} accepted")
    layout, drawn = draw(w, l)
    assert drawn.port("MINUS")


@pytest.mark.parametrize("w, l, words", [
    (2.395, 10.0, "w = 2.395 um is under 2.4 um"),
    (10.0, 2.395, "l = 2.395 um is under 2.4 um"),
    (1000.005, 2.4, "w = 1000.005 um is over"),
    (2.4, 1000.005, "l = 1000.005 um is over"),
    (10.002, 10.0, "off the 0.005 um grid"),
    (10.0, 10.0001, "off the 0.005 um grid"),
    (75.0, 75.005, "largest MIM area"),
    (72.97, 72.97, "C = 8.001 pF"),
])
def test_refuses_just_past(w, l, words):
    print(f"cmim: {w} x {l} refused")
    with pytest.raises(ParameterError, match=words):
        draw(w, l)


@pytest.mark.parametrize("w, l", [
    ("10u", 10.0),
    (None, 10.0),
    (10.0, None),
    (True, 10.0),
    (math.nan, 10.0),
    (10.0, math.inf),
])
def test_refuses_garbled_input(w, l):
    with pytest.raises(ParameterError, match="not a number"):
        cmim.check(w, l)


def test_capacitance_matches_a_hand_value():
    # Add the 0.01 um width delta: 10.01 x 10.01 x 1.5 fF + 4 x 10.01 x 0.04 fF = 150.300 + 1.602 fF
    print("cmim: nominal capacitance of 10 x 10 um against 151.90 fF")
    assert cmim.capacitance(10.0, 10.0) == pytest.approx(151.9018e-15, rel=1e-6)
    assert cmim.capacitance(10.0, 20.0) > 1.9 * cmim.capacitance(10.0, 10.0)
    with pytest.raises(ParameterError):
        cmim.capacitance(2.0, 10.0)
