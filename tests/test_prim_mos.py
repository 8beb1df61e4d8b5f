"""sg13_lv_nmos primitive"""

import math

import pytest

from annulus import tech
from annulus.layout import ParameterError, new_layout
from annulus.prims import DEVICES, mos


def draw(w, l, ng=1):
    return mos.nmos(new_layout(), w=w, l=l, ng=ng)


def shapes(layout, drawn, layer):
    return list(drawn.cell.shapes(layout.layer(*layer)).each())


def test_ports_on_router_layers():
    drawn = draw(0.74, 0.13, 2)
    assert drawn.port("S").layer == "Metal1"
    assert drawn.port("D").layer == "Metal1"
    assert drawn.port("G").layer == "GatPoly"
    assert drawn.port("S").box.right < drawn.port("G").box.left < drawn.port("D").box.left
    for port in drawn.ports:
        assert port.layer in tech.LAYERS


def test_every_strap_and_finger_is_a_port():
    drawn = draw(3.0, 0.5, 3)
    names = [port.name for port in drawn.ports]
    assert names[:3] == ["S", "G", "D"]
    assert (names.count("S"), names.count("D"), names.count("G")) == (2, 2, 3)


def test_pins_mark_the_first_terminals():
    layout = new_layout()
    drawn = mos.nmos(layout, w=2.0, l=0.5, ng=2)
    assert len(shapes(layout, drawn, tech.LAYERS["Metal1.pin"])) == 2
    assert len(shapes(layout, drawn, tech.LAYERS["GatPoly.pin"])) == 1
    assert len(shapes(layout, drawn, tech.LAYERS["GatPoly"])) == 2
    assert not shapes(layout, drawn, tech.LAYERS["ThickGateOx"])
    assert not shapes(layout, drawn, tech.LAYERS["pSD"])


def test_pcell_params_are_kit_strings():
    assert mos.pcell_params(w=0.74, l=0.13, ng=2) == {"w": "0.74u", "l": "0.13u", "ng": "2"}


def test_grid_is_legal_and_registered():
    assert len(mos.XOR_GRID) >= 6
    for params in mos.XOR_GRID:
        mos.check(**params)
    assert DEVICES["nmos"].grid() is mos.XOR_GRID


@pytest.mark.parametrize("w, l, ng", [
    (0.15, 0.13, 1),
    (10.0, 0.13, 1),
    (0.29, 0.13, 1),
    (0.305, 0.13, 1),
    (0.15, 10.0, 1),
    (15.0, 0.13, 100),
    (1000.0, 10.0, 100),
])
def test_accepts_just_inside(w, l, ng):
    drawn = draw(w, l, ng)
    assert drawn.port("D")


@pytest.mark.parametrize("w, l, ng, word", [
    (0.145, 0.13, 1, "w/ng"),
    (10.005, 0.13, 1, "w/ng"),
    (0.155, 0.13, 1, "w/ng"),
    (0.295, 0.13, 1, "w/ng"),
    (1.0, 0.13, 3, "w/ng"),
    (1.002, 0.13, 1, "w ="),
    (1.0, 0.125, 1, "l ="),
    (1.0, 10.005, 1, "l ="),
    (1.0, 0.132, 1, "l ="),
    (1.0, 0.13, 0, "ng"),
    (101.0, 0.13, 101, "ng"),
    (1.0, 0.13, 1.5, "ng"),
])
def test_refuses_just_past(w, l, ng, word):
    with pytest.raises(ParameterError, match=word):
        draw(w, l, ng)


@pytest.mark.parametrize("w, l, ng", [
    ("2u", 0.13, 1),
    (None, 0.13, 1),
    (1.0, None, 1),
    (1.0, 0.13, "2"),
    (True, 0.13, 1),
    (math.nan, 0.13, 1),
])
def test_refuses_garbled_input(w, l, ng):
    with pytest.raises(ParameterError):
        mos.check(w, l, ng)
