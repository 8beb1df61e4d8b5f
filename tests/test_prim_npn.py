"""npn13G2 primitive"""

import klayout.db as db
import pytest

from annulus import tech
from annulus.layout import ParameterError, new_layout
from annulus.prims import DEVICES
from annulus.prims.npn import XOR_GRID, check, npn, pcell_params


def shapes(drawn, name):
    layout = drawn.cell.layout()
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region(drawn.cell.begin_shapes_rec(index)) if index is not None else db.Region()


def test_ports_sit_on_the_pin_shapes():
    print("npn: ports of nx 2")
    layout = new_layout()
    drawn = npn(layout, nx=2)
    assert [(port.name, port.layer) for port in drawn.ports] == [("C", "Metal1"), ("B", "Metal1"), ("E", "Metal2")]
    for port in drawn.ports:
        pins = shapes(drawn, f"{port.layer}.pin")
        box = port.box.to_itype(tech.DBU)
        assert (pins & db.Region(box)).area() == box.area()
        assert (shapes(drawn, port.layer) & db.Region(box)).area() == box.area()


def test_each_emitter_adds_one_step():
    print("npn: nx 1 and nx 10")
    layout = new_layout()
    one, ten = npn(layout, nx=1), npn(layout, nx=10)
    assert ten.cell.dbbox().width() - one.cell.dbbox().width() == pytest.approx(9 * 1.85)
    assert shapes(ten, "EmWind").count() == 10
    assert one.cell.name != ten.cell.name


@pytest.mark.parametrize("nx", [1, 10, 3.0])
def test_emitter_counts_inside_the_model_range(nx):
    print(f"npn: nx {nx} accepted")
    check(nx=nx)


@pytest.mark.parametrize("nx", [0, 11, 2.5, -1])
def test_emitter_counts_outside_the_model_range(nx):
    print(f"npn: nx {nx} refused")
    with pytest.raises(ParameterError, match="nx"):
        npn(new_layout(), nx=nx)


@pytest.mark.parametrize("name, value", [("le", 0.905), ("le", 0.895), ("le", 2.5), ("we", 0.075), ("we", 0.065),
                                         ("we", 0.12)])
def test_other_emitters_are_refused(name, value):
    print(f"npn: {name} {value} refused")
    with pytest.raises(ParameterError, match=f"{name} = {value:g} um"):
        npn(new_layout(), **{name: value})


@pytest.mark.parametrize("name, value", [("nx", "2"), ("nx", None), ("nx", True), ("le", "0.9u"), ("we", None),
                                         ("nx", float("nan"))])
def test_garbled_input(name, value):
    print(f"npn: {name} {value!r} refused")
    with pytest.raises(ParameterError, match=name):
        check(**{name: value})


def test_pcell_parameters():
    print("npn: PCell parameters")
    params = pcell_params(nx=4)
    assert params == {"Nx": 4, "le": "0.9u", "we": "0.07u"}
    assert isinstance(params["Nx"], int)


def test_xor_grid_is_legal_and_spread():
    print("npn: XOR grid")
    for params in XOR_GRID:
        check(**params)
    counts = {params["nx"] for params in XOR_GRID}
    assert len(XOR_GRID) >= 6 and {1, 10} <= counts
    assert DEVICES["npn"].grid() is XOR_GRID
