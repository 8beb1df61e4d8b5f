"""rppd primitive"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from annulus import tech
from annulus.layout import ParameterError, new_layout
from annulus.prims import DEVICES, rppd


def draw(w, l, b=0):
    layout = new_layout()
    return layout, rppd.rppd(layout, w=w, l=l, b=b)


def region(layout, drawn, pair):
    return db.Region(drawn.cell.begin_shapes_rec(layout.layer(*pair))).merged()


def test_ports_are_the_two_heads_on_metal1():
    layout, drawn = draw(0.5, 2.0)
    assert [port.name for port in drawn.ports] == ["PLUS", "MINUS"]
    for port in drawn.ports:
        assert port.layer == "Metal1"
        assert port.layer in tech.LAYERS
    assert drawn.port("PLUS").box == db.DBox(0.02, -0.43, 0.48, -0.13)
    assert drawn.port("MINUS").box == db.DBox(0.02, 2.13, 0.48, 2.43)


@pytest.mark.parametrize("b, minus_below", [(1, True), (2, False), (3, True)])
def test_plus_heads_the_first_stripe(b, minus_below):
    layout, drawn = draw(1.0, 3.0, b)
    plus, minus = drawn.port("PLUS").box, drawn.port("MINUS").box
    assert plus.left == pytest.approx(0.02)
    assert plus.top < 0
    assert minus.left > plus.right
    assert (minus.top < 0) == minus_below


def test_pins_cover_the_ports_and_heat_follows_the_body():
    layout, drawn = draw(0.75, 3.0, 5)
    pins = region(layout, drawn, tech.LAYERS["Metal1.pin"])
    assert pins.count() == 2
    for port in drawn.ports:
        assert pins.interacting(db.Region(port.box.to_itype(layout.dbu))).count() == 1
    body = region(layout, drawn, tech.LAYERS["PolyRes"])
    assert body.count() == 1
    assert (body ^ region(layout, drawn, rppd.HEATRES)).is_empty()
    assert region(layout, drawn, tech.LAYERS["Cont"]).count() == 2


def test_pcell_params_are_kit_strings():
    assert rppd.pcell_params(w=0.5, l=20.0, b=2) == {"w": "0.5u", "l": "20u", "b": "2", "ps": "0.18u"}


def test_grid_is_legal_and_registered():
    grid = rppd.XOR_GRID
    assert len(grid) >= 6
    for params in grid:
        rppd.check(**params)
    assert {"w": 0.5, "l": 0.5, "b": 0} in grid
    assert any(params["l"] == 20.0 for params in grid)
    assert {1, 2} <= {params["b"] for params in grid}
    assert DEVICES["rppd"].grid() is grid


@pytest.mark.parametrize("w, l, b", [
    (0.5, 0.5, 0),
    (1000.0, 0.5, 0),
    (0.5, 1000.0, 0),
    (0.5, 1.0, 100),
    (0.505, 0.505, 1),
    (1.0, 0.81, 2),
])
def test_accepts_just_inside(w, l, b):
    layout, drawn = draw(w, l, b)
    assert drawn.port("MINUS")


@pytest.mark.parametrize("w, l, b, word", [
    (0.495, 1.0, 0, "w ="),
    (1000.005, 1.0, 0, "w ="),
    (0.502, 1.0, 0, "w ="),
    (1.0, 0.495, 0, "l ="),
    (1.0, 1000.005, 0, "l ="),
    (1.0, 0.502, 0, "l ="),
    (1.0, 1.0, -1, "b ="),
    (1.0, 1.0, 101, "b ="),
    (1.0, 1.0, 1.5, "b ="),
    (1.0, 0.805, 2, "apart"),
])
def test_refuses_just_past(w, l, b, word):
    with pytest.raises(ParameterError, match=word):
        draw(w, l, b)


def test_refuses_even_bends_at_a_wide_poly_space(monkeypatch):
    monkeypatch.setattr(rppd, "POLY_SPACE", 0.4)
    with pytest.raises(ParameterError, match="even"):
        rppd.check(1.0, 5.0, 2)
    rppd.check(1.0, 5.0, 3)
    rppd.check(1.0, 5.0, 0)


@pytest.mark.parametrize("w, l, b", [
    ("2u", 1.0, 0),
    (None, 1.0, 0),
    (1.0, None, 0),
    (1.0, 1.0, "2"),
    (True, 1.0, 0),
    (math.nan, 1.0, 0),
])
def test_refuses_garbled_input(w, l, b):
    with pytest.raises(ParameterError):
        rppd.check(w, l, b)


def test_resistance_matches_the_pcell_label():
    # The PCell labels its default 0.5 um square 'rppd r=396.917'
    assert rppd.resistance(0.5, 0.5) == pytest.approx(396.917, abs=1e-3)
    with pytest.raises(ParameterError):
        rppd.resistance(0.4, 0.5)


def test_resistance_matches_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, tmp_path / ".spiceinit")

    w, l, b = 1.0, 10.0, 1
    deck = tmp_path / "rppd_op.cir"
    deck.write_text(
        "rppd operating point\n"
        ".lib cornerRES.lib res_typ\n"
        "V1 plus 0 dc 0.01\n"
        f"X1 plus 0 0 rppd w={w}u l={l}u b={b}\n"
        ".control\n"
        "op\n"
        "let ohms = -v(plus)/i(V1)\n"
        "print ohms\n"
        ".endc\n"
        ".end\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    print(f"ngspice: operating point of rppd w={w} l={l} b={b}")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    found = re.search(r"^ohms\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    simulated = float(found.group(1))
    nominal = rppd.resistance(w, l, b)
    print(f"ngspice: {simulated:.2f} ohm, nominal {nominal:.2f} ohm")
    assert simulated == pytest.approx(nominal, rel=0.02)
