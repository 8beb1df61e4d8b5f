"""sg13_lv_pmos primitive"""

import json
import math

import klayout.db as db
import pytest

from annulus import tech
from annulus.checks import xor
from annulus.layout import ParameterError, new_layout
from annulus.prims import DEVICES, pmos


def draw(w, l, ng=1):
    layout = new_layout()
    return layout, pmos.pmos(layout, w=w, l=l, ng=ng)


def region(layout, drawn, name):
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region(drawn.cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def test_ports_on_router_layers():
    print("pmos: ports of a two-finger device")
    layout, drawn = draw(0.74, 0.13, 2)
    assert drawn.port("S").layer == "Metal1"
    assert drawn.port("D").layer == "Metal1"
    assert drawn.port("G").layer == "GatPoly"
    assert drawn.port("S").box.right < drawn.port("G").box.left < drawn.port("D").box.left
    for port in drawn.ports:
        assert port.layer in tech.LAYERS


def test_every_strap_and_finger_is_a_port():
    print("pmos: ports of a three-finger device")
    layout, drawn = draw(3.0, 0.5, 3)
    names = [port.name for port in drawn.ports]
    assert names[:3] == ["S", "G", "D"]
    assert (names.count("S"), names.count("D"), names.count("G")) == (2, 2, 3)
    straps = db.Region()
    for port in drawn.ports:
        if port.layer == "Metal1":
            straps.insert(port.box.to_itype(tech.DBU))
    assert (straps.merged() ^ region(layout, drawn, "Metal1")).is_empty()


def test_well_and_implant_enclose_the_diffusion():
    print("pmos: NWell and pSD around a 2 um device")
    layout, drawn = draw(2.0, 0.5, 2)
    activ = region(layout, drawn, "Activ").bbox()
    well = region(layout, drawn, "NWell")
    implant = region(layout, drawn, "pSD")
    assert well.count() == 1 and implant.count() == 1
    assert well.bbox() == activ.enlarged(310, 310)
    assert implant.bbox() == activ.enlarged(180, 300)
    assert region(layout, drawn, "ThickGateOx").is_empty()


def test_narrow_finger_widens_the_well():
    print("pmos: NWell around a 0.15 um finger")
    layout, drawn = draw(0.15, 0.13, 1)
    well = region(layout, drawn, "NWell").bbox().to_dtype(tech.DBU)
    gate = region(layout, drawn, "GatPoly").bbox().to_dtype(tech.DBU)
    assert (well.bottom, well.top) == pytest.approx((-0.31, 0.61))
    assert (gate.bottom, gate.top) == pytest.approx((-0.105, 0.405))


def test_pins_are_on_drawing_layers_and_bulk_on_substrate():
    print("pmos: pins and the Substrate mark")
    layout, drawn = draw(2.0, 0.5, 2)
    assert region(layout, drawn, "Metal1.pin").is_empty()
    assert region(layout, drawn, "GatPoly.pin").is_empty()
    substrate = region(layout, drawn, "Substrate")
    assert substrate.count() == 1
    assert (substrate & region(layout, drawn, "GatPoly")).is_empty()
    last = [port.box for port in drawn.ports if port.layer == "Metal1"][-1]
    assert substrate.bbox().to_dtype(tech.DBU).center().x == pytest.approx(last.center().x)


def test_pcell_params_are_kit_strings():
    print("pmos: PCell parameters")
    assert pmos.pcell_params(w=0.74, l=0.13, ng=2) == {"w": "0.74u", "l": "0.13u", "ng": "2"}


def test_grid_is_legal_and_registered():
    print("pmos: XOR grid")
    assert len(pmos.XOR_GRID) >= 6
    for params in pmos.XOR_GRID:
        pmos.check(**params)
    fingers = {params["w"] / params["ng"] for params in pmos.XOR_GRID}
    assert min(fingers) == pmos.RANGE.finger_min and max(fingers) == pmos.RANGE.finger_max
    assert DEVICES["pmos"].grid() is pmos.XOR_GRID
    assert DEVICES["pmos"].pcell == "pmos"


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
    print(f"pmos: w={w} l={l} ng={ng} accepted")
    layout, drawn = draw(w, l, ng)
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
    print(f"pmos: w={w} l={l} ng={ng} refused")
    with pytest.raises(ParameterError, match=f"^pmos {word}"):
        draw(w, l, ng)


@pytest.mark.parametrize("w, l, ng", [
    ("2u", 0.13, 1),
    (None, 0.13, 1),
    (1.0, None, 1),
    (1.0, 0.13, "2"),
    (True, 0.13, 1),
    (math.nan, 0.13, 1),
    (1.0, math.inf, 1),
])
def test_refuses_garbled_input(w, l, ng):
    print(f"pmos: w={w!r} l={l!r} ng={ng!r} refused")
    with pytest.raises(ParameterError, match="^pmos "):
        pmos.check(w, l, ng)


def test_xor_grid_matches_the_pcell(tmp_path):
    print("pmos: XOR of the grid against the SG13_dev pmos PCell")
    report_path = tmp_path / "report.json"
    code = xor.main(["--device", "pmos", "--report", str(report_path)])
    report = json.loads(report_path.read_text())
    assert code == 0
    assert [case["params"] for case in report["cases"]] == pmos.XOR_GRID
    assert all(case["pcell"] == "pmos" for case in report["cases"])
    assert [case["mismatches"] for case in report["cases"]] == [[]] * len(pmos.XOR_GRID)
