"""sg13_hv_nmos primitive"""

import json
import math

import klayout.db as db
import pytest

from annulus import tech
from annulus.checks import xor
from annulus.layout import ParameterError, new_layout
from annulus.prims import DEVICES, nmos_hv


def draw(w, l, ng=1):
    layout = new_layout()
    return layout, nmos_hv.nmos_hv(layout, w=w, l=l, ng=ng)


def region(layout, drawn, name):
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region(drawn.cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def test_ports_on_router_layers():
    print("nmos_hv: ports of a two-finger device")
    layout, drawn = draw(1.2, 0.45, 2)
    assert drawn.port("S").layer == "Metal1"
    assert drawn.port("D").layer == "Metal1"
    assert drawn.port("G").layer == "GatPoly"
    assert drawn.port("S").box.right < drawn.port("G").box.left < drawn.port("D").box.left
    for port in drawn.ports:
        assert port.layer in tech.LAYERS


def test_every_strap_and_finger_is_a_port():
    print("nmos_hv: ports of a three-finger device")
    layout, drawn = draw(3.0, 0.5, 3)
    names = [port.name for port in drawn.ports]
    assert names[:3] == ["S", "G", "D"]
    assert (names.count("S"), names.count("D"), names.count("G")) == (2, 2, 3)
    assert drawn.port("G").box.width() == pytest.approx(0.5)


def test_thick_oxide_encloses_diffusion_and_gates():
    print("nmos_hv: ThickGateOx around a 2 um device")
    layout, drawn = draw(2.0, 0.6, 2)
    oxide = region(layout, drawn, "ThickGateOx")
    assert oxide.count() == 1
    activ = region(layout, drawn, "Activ").bbox()
    gates = region(layout, drawn, "GatPoly").bbox()
    assert (oxide.bbox().left, oxide.bbox().right) == (activ.left - 270, activ.right + 270)
    assert (oxide.bbox().bottom, oxide.bbox().top) == (gates.bottom - 340, gates.top + 340)
    assert region(layout, drawn, "NWell").is_empty()
    assert region(layout, drawn, "pSD").is_empty()


def test_pins_mark_the_first_terminals():
    print("nmos_hv: pin shapes")
    layout, drawn = draw(2.0, 0.5, 2)
    assert region(layout, drawn, "Metal1.pin").count() == 2
    assert region(layout, drawn, "GatPoly.pin").count() == 1
    assert region(layout, drawn, "GatPoly").count() == 2


def test_pcell_params_are_kit_strings():
    print("nmos_hv: PCell parameters")
    assert nmos_hv.pcell_params(w=0.6, l=0.45, ng=2) == {"w": "0.6u", "l": "0.45u", "ng": "2"}


def test_grid_is_legal_and_registered():
    print("nmos_hv: XOR grid")
    assert len(nmos_hv.XOR_GRID) >= 6
    for params in nmos_hv.XOR_GRID:
        nmos_hv.check(**params)
    fingers = {params["w"] / params["ng"] for params in nmos_hv.XOR_GRID}
    lengths = {params["l"] for params in nmos_hv.XOR_GRID}
    assert min(fingers) == nmos_hv.RANGE.finger_min and max(fingers) == nmos_hv.RANGE.finger_max
    assert min(lengths) == nmos_hv.RANGE.length_min and max(lengths) == nmos_hv.RANGE.length_max
    assert DEVICES["nmos_hv"].grid() is nmos_hv.XOR_GRID
    assert DEVICES["nmos_hv"].pcell == "nmosHV"


@pytest.mark.parametrize("w, l, ng", [
    (0.3, 0.45, 1),
    (0.305, 0.45, 1),
    (10.0, 0.45, 1),
    (0.3, 10.0, 1),
    (30.0, 0.45, 100),
    (1000.0, 10.0, 100),
])
def test_accepts_just_inside(w, l, ng):
    print(f"nmos_hv: w={w} l={l} ng={ng} accepted")
    layout, drawn = draw(w, l, ng)
    assert drawn.port("D")


@pytest.mark.parametrize("w, l, ng, word", [
    (0.295, 0.45, 1, "w/ng"),
    (0.29, 0.45, 1, "w/ng"),
    (10.005, 0.45, 1, "w/ng"),
    (0.6, 0.45, 3, "w/ng"),
    (1.002, 0.45, 1, "w ="),
    (1.0, 0.445, 1, "l ="),
    (1.0, 0.13, 1, "l ="),
    (1.0, 10.005, 1, "l ="),
    (1.0, 0.452, 1, "l ="),
    (1.0, 0.45, 0, "ng"),
    (101.0, 0.45, 101, "ng"),
    (1.0, 0.45, 1.5, "ng"),
])
def test_refuses_just_past(w, l, ng, word):
    print(f"nmos_hv: w={w} l={l} ng={ng} refused")
    with pytest.raises(ParameterError, match=f"^nmos_hv {word}"):
        draw(w, l, ng)


@pytest.mark.parametrize("w, l, ng", [
    ("2u", 0.45, 1),
    (None, 0.45, 1),
    (1.0, None, 1),
    (1.0, 0.45, "2"),
    (1.0, False, 1),
    (math.nan, 0.45, 1),
    (1.0, 0.45, math.inf),
])
def test_refuses_garbled_input(w, l, ng):
    print(f"nmos_hv: w={w!r} l={l!r} ng={ng!r} refused")
    with pytest.raises(ParameterError, match="^nmos_hv "):
        nmos_hv.check(w, l, ng)


def test_xor_grid_matches_the_pcell(tmp_path):
    print("nmos_hv: XOR of the grid against the SG13_dev nmosHV PCell")
    report_path = tmp_path / "report.json"
    code = xor.main(["--device", "nmos_hv", "--report", str(report_path)])
    report = json.loads(report_path.read_text())
    assert code == 0
    assert [case["params"] for case in report["cases"]] == nmos_hv.XOR_GRID
    assert all(case["pcell"] == "nmosHV" for case in report["cases"])
    assert [case["mismatches"] for case in report["cases"]] == [[]] * len(nmos_hv.XOR_GRID)
