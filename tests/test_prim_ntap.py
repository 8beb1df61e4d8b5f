"""ntap1 primitive and ntap guard ring"""

import json
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db
import pytest

from annulus import tech
from annulus.checks import xor
from annulus.layout import ParameterError, new_layout
from annulus.prims import DEVICES, tap
from annulus.prims.ntap import TAP_MAX, TAP_MIN, WELL_PIN, XOR_GRID, check, ntap, pcell_params
from annulus.prims.tap import NTAP_RING_MAX, RING_WIDTH, ring, ring_spacing, ring_width

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
DECKS = KLAYOUT / "tech" / "drc"

WIDTH = ring_width("ntap")
WELL = 0.24


def shapes(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def texts(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return []
    return [shape.text_string for shape in cell.shapes(index).each() if shape.is_text()]


def region(box):
    return db.Region(box.to_itype(tech.DBU))


def grown(value):
    return round(value / tech.DBU)


# ntap


def test_tap_port_is_the_metal_pin():
    print("ntap: port of the minimum tap")
    layout = new_layout()
    drawn = ntap(layout)
    assert [(port.name, port.layer) for port in drawn.ports] == [("TAP", "Metal1")]
    pin = region(drawn.port("TAP").box)
    assert (shapes(drawn.cell, "Metal1.pin") ^ pin).is_empty()
    assert (shapes(drawn.cell, "Metal1") ^ pin).is_empty()


@pytest.mark.parametrize("w, l", [(TAP_MIN, TAP_MIN), (1.0, 3.0)])
def test_tap_layers(w, l):
    print(f"ntap: diffusion, well, buried layer and labels of {w} x {l}")
    layout = new_layout()
    cell = ntap(layout, w=w, l=l).cell
    body = db.DBox(0, 0, w, l)
    assert (shapes(cell, "Activ") ^ region(body)).is_empty()
    assert (shapes(cell, "NWell") ^ region(body.enlarged(WELL, WELL))).is_empty()
    assert (shapes(cell, "nBuLay") ^ region(body.enlarged(WELL, WELL))).is_empty()
    pins = db.Region(cell.begin_shapes_rec(layout.find_layer(*WELL_PIN)))
    assert (pins ^ region(body)).is_empty()
    for name in ("pSD", "nSD", "nSD.block"):
        assert shapes(cell, name).is_empty()
    assert texts(cell, "TEXT") == ["well"] and texts(cell, "NWell") == ["well"]


@pytest.mark.parametrize("w, l, count", [(0.78, 0.78, 4), (0.78, 20.0, 2 * 58), (1.5, 1.505, 16), (1.0, 1.0, 9)])
def test_tap_contacts(w, l, count):
    print(f"ntap: contacts of {w} x {l}")
    layout = new_layout()
    cell = ntap(layout, w=w, l=l).cell
    contacts = shapes(cell, "Cont")
    assert contacts.count() == count
    assert contacts.inside(shapes(cell, "Activ").sized(-grown(tech.RULES["Cnt.c"]))).count() == count
    assert contacts.space_check(grown(tech.RULES["Cnt.b"])).is_empty()


@pytest.mark.parametrize("w, l", [(TAP_MIN, TAP_MIN), (TAP_MAX, TAP_MIN), (TAP_MIN, TAP_MAX), (0.785, 0.78), (TAP_MAX, TAP_MAX)])
def test_tap_sizes_inside_the_range(w, l):
    print(f"ntap: {w} x {l} accepted")
    check(w=w, l=l)


@pytest.mark.parametrize("name, value, words", [
    ("w", 0.775, "minimum"),
    ("l", 0.775, "minimum"),
    ("w", 0.0, "minimum"),
    ("l", -1.0, "minimum"),
    ("w", 10000.005, "maximum"),
    ("l", 10000.005, "maximum"),
    ("w", 0.782, "grid"),
    ("l", 1.0001, "grid"),
])
def test_tap_sizes_outside_the_range(name, value, words):
    print(f"ntap: {name} {value} refused")
    with pytest.raises(ParameterError, match=f"ntap {name} = .*{words}"):
        ntap(new_layout(), **{name: value})


@pytest.mark.parametrize("name, value", [("w", "0.78u"), ("l", None), ("w", False), ("l", float("inf")),
                                         ("w", math.nan), ("l", [0.78])])
def test_tap_garbled_input(name, value):
    print(f"ntap: {name} {value!r} refused")
    with pytest.raises(ParameterError, match=f"ntap {name}"):
        check(**{name: value})


def test_tap_pcell_parameters_and_grid():
    print("ntap: PCell parameters and XOR grid")
    assert pcell_params(w=0.785, l=20.0) == {"w": "0.785u", "l": "20u"}
    assert pcell_params(w=TAP_MAX, l=TAP_MIN) == {"w": "10000u", "l": "0.78u"}
    for params in XOR_GRID:
        check(**params)
    assert len(XOR_GRID) >= 6
    assert {"w": TAP_MIN, "l": TAP_MIN} in XOR_GRID
    assert {"w": 1.0, "l": 1.0} in XOR_GRID
    assert any(TAP_MAX in params.values() for params in XOR_GRID)
    assert any(params["l"] / params["w"] >= 10 for params in XOR_GRID)
    assert DEVICES["ntap"].pcell == "ntap1"
    assert DEVICES["ntap"].grid() is XOR_GRID


def test_tap_grid_matches_the_pcells(tmp_path):
    print("ntap: XOR of the grid against ntap1, and of ptap1, whose contact array ntap shares")
    report = tmp_path / "xor.json"
    code = xor.main(["--device", "ntap", "--device", "ptap", "--report", str(report)])
    assert report.is_file(), "the XOR did not run"
    cases = json.loads(report.read_text())["cases"]
    assert [case["device"] for case in cases] == ["ntap"] * len(XOR_GRID) + ["ptap"] * len(tap.XOR_GRID)
    mismatches = [(case["device"], case["params"], row) for case in cases for row in case["mismatches"]]
    assert mismatches == []
    assert code == 0


# Ring

INNER = db.DBox(-1.0, -0.5, 3.0, 2.0)


def test_ring_limits():
    print("ring: ntap width, spacing and widest band")
    assert WIDTH == pytest.approx(0.54)
    assert ring_width("ptap") == RING_WIDTH
    assert ring_spacing("ntap") == pytest.approx(0.02)
    assert NTAP_RING_MAX == pytest.approx(12.4)
    with pytest.raises(ParameterError, match="kind"):
        ring_width("nwell")


@pytest.mark.parametrize("width", [WIDTH, 0.805])
@pytest.mark.parametrize("name", ["Metal1", "Activ"])
def test_ring_is_closed(name, width):
    print(f"ring: ntap {name} of a {width} um ring is one closed loop")
    layout = new_layout()
    cell = ring(layout, INNER, width=width, kind="ntap").cell
    loops = shapes(cell, name).merged()
    assert loops.count() == 1
    loop = next(iter(loops.each()))
    assert loop.holes() == 1
    hole = db.Region(db.Polygon(list(loop.each_point_hole(0))))
    assert hole.covering(region(INNER)).count() == 1


@pytest.mark.parametrize("width", [WIDTH, 0.805])
def test_ring_well_is_one_plate(width):
    print(f"ring: NWell of a {width} um ntap ring covers the band and the whole inside")
    layout = new_layout()
    cell = ring(layout, INNER, width=width, kind="ntap").cell
    outline = INNER.enlarged(width, width)
    assert cell.dbbox() == outline
    assert (shapes(cell, "NWell") ^ region(outline)).is_empty()
    assert shapes(cell, "Activ").bbox().to_dtype(tech.DBU) == outline.enlarged(-WELL, -WELL)


def test_ring_band_is_plain_ntap():
    print("ring: the band lies outside the inner box, with no implant, buried layer or label")
    layout = new_layout()
    cell = ring(layout, INNER, kind="ntap", width=WIDTH).cell
    inside = region(INNER)
    for name in ("Activ", "Cont", "Metal1"):
        assert (shapes(cell, name) & inside).is_empty()
    for name in ("pSD", "nSD", "nSD.block", "nBuLay", "Substrate"):
        assert shapes(cell, name).is_empty()
    assert texts(cell, "TEXT") == [] and texts(cell, "NWell") == []


def test_ring_contacts_on_every_side():
    print("ring: ntap contacts in the diffusion and under the metal")
    layout = new_layout()
    cell = ring(layout, INNER, width=WIDTH, kind="ntap").cell
    contacts = shapes(cell, "Cont")
    sides = [db.DBox(INNER.left, -9, INNER.right, INNER.bottom), db.DBox(INNER.left, INNER.top, INNER.right, 9),
             db.DBox(-9, INNER.bottom, INNER.left, INNER.top), db.DBox(INNER.right, INNER.bottom, 9, INNER.top)]
    for side in sides:
        assert contacts.interacting(region(side)).count() >= 2
    assert contacts.inside(shapes(cell, "Activ").sized(-grown(tech.RULES["Cnt.c"]))).count() == contacts.count()
    assert contacts.inside(shapes(cell, "Metal1").sized(-grown(tech.RULES["M1.c1"]))).count() == contacts.count()
    assert contacts.space_check(grown(tech.RULES["Cnt.b"])).is_empty()


def test_ring_port_is_ring_metal():
    print("ring: ntap port TAP")
    layout = new_layout()
    drawn = ring(layout, INNER, width=WIDTH, kind="ntap", name="well_guard")
    assert drawn.cell.name == "well_guard"
    port = drawn.port("TAP")
    assert port.layer == "Metal1"
    assert port.box.top < INNER.bottom
    assert (shapes(drawn.cell, "Metal1") & region(port.box)).area() == region(port.box).area()


@pytest.mark.parametrize("inner, width, words", [
    (INNER, RING_WIDTH, "width = 0.36 um is under the minimum of 0.54 um"),
    (INNER, 0.535, "width = 0.535 um is under"),
    (INNER, 12.405, "width = 12.405 um is over the maximum of 12.4 um"),
    (INNER, 0.542, "grid"),
    (INNER, "wide", "width"),
    (INNER, None, "width"),
    (db.DBox(), WIDTH, "empty"),
    (db.DBox(0, 0, 0.205, 2.0), WIDTH, "narrower than the Activ space"),
    (db.DBox(0, 0, 2.0, 0.205), WIDTH, "narrower than the Activ space"),
    (db.DBox(0, 0, 0.38, 0.39), WIDTH, "Activ hole area"),
    (db.DBox(0, 0, 1.002, 1.0), WIDTH, "grid"),
    ((0, 0, 1, 1), WIDTH, "DBox"),
])
def test_ring_bad_arguments(inner, width, words):
    print(f"ring: ntap inner {inner}, width {width!r} refused")
    with pytest.raises(ParameterError, match=words):
        ring(new_layout(), inner, width=width, kind="ntap")


@pytest.mark.parametrize("inner, width", [(db.DBox(0, 0, 0.21, 0.715), WIDTH), (db.DBox(0, 0, 0.39, 0.39), WIDTH),
                                          (db.DBox(0, 0, 1.0, 1.0), NTAP_RING_MAX)])
def test_ring_accepts_its_limits(inner, width):
    print(f"ring: ntap inner {inner} with a {width} um band accepted")
    assert ring(new_layout(), inner, width=width, kind="ntap").cell.dbbox() == inner.enlarged(width, width)


# DRC in the kit's KLayout decks

FINISHED = r"(tables '[\w ]+'|maximum ruleSet) completed"

# Draw the pmos PCells inside KLayout, where the SG13_dev library lives
PMOS_SCRIPT = """
import json
import os
import pya

library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001
for name, params in json.loads(os.environ["PMOS_CELLS"]).items():
    variant = layout.add_pcell_variant(library, library.layout().pcell_id("pmos"), params)
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(variant, pya.Trans()))
    holder.flatten(-1, True)
layout.write(os.environ["PMOS_GDS"])
"""

PMOS = {"pmos_1u": {"w": "1u", "l": "0.13u", "ng": "1"}, "pmos_2u_ng2": {"w": "2u", "l": "0.5u", "ng": "2"}}


def pmos_cells(folder):
    script, gds = folder / "pmos.py", folder / "pmos.gds"
    script.write_text(PMOS_SCRIPT)
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT), PMOS_GDS=str(gds), PMOS_CELLS=json.dumps(PMOS))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and gds.is_file(), f"the pmos PCells were not drawn: {result.stderr[-400:]}"
    return gds


def run_deck(deck, gds, folder, name, switches):
    report = folder / f"{name}.lyrdb"
    values = {"input": gds, "report": report, "topcell": "checked", "thr": 1, "log": folder / f"{name}.log"} | switches
    argv = ["klayout", "-b", "-r", str(deck), *(word for key, value in values.items() for word in ("-rd", f"{key}={value}"))]
    result = subprocess.run(argv, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0 and re.search(FINISHED, result.stdout), f"the {name} deck stopped early: {result.stdout[-400:]}"
    root = ElementTree.parse(report).getroot()
    assert root.findtext("top-cell") == "checked", f"the {name} report is not on the checked cell"
    rules = {entry.findtext("name") for entry in root.iterfind(".//categories/category")}
    found = []
    for item in root.iterfind("items/item"):
        rule = item.findtext("category", "").strip("'\"")
        shapes_text = " ".join(value.text or "" for value in item.iterfind("values/value"))
        points = [(float(x), float(y)) for x, y in re.findall(r"(-?\d[\d.e+-]*),(-?\d[\d.e+-]*)", shapes_text)]
        found.append((rule, points))
    return rules, found


def run_drc(gds, folder):
    """The kit's main deck, front and back, and its maximal deck, as the sign-off runs them."""
    flat = {"run_mode": "flat", "no_recommended": "false"}
    front = {"run_mode": "deep"} | {f"no_{part}": "true" for part in ("beol", "offgrid", "angle", "pin", "forbidden")}
    runs = [(DECKS / "rule_decks" / "sg13g2_maximal.drc", "extra", flat),
            (DECKS / "ihp-sg13g2.drc", "front", flat | front),
            (DECKS / "ihp-sg13g2.drc", "back", flat | {"no_feol": "true"})]
    with ThreadPoolExecutor(len(runs)) as pool:
        results = list(pool.map(lambda run: run_deck(run[0], gds, folder, run[1], run[2]), runs))
    return set().union(*(rules for rules, _ in results)), [violation for _, found in results for violation in found]


def structures(layout):
    """Name, cell and whether each DRC structure must come out clean."""
    wanted = [("ring_small", ring(layout, INNER, width=WIDTH, kind="ntap").cell, True),
              ("ring_large", ring(layout, db.DBox(0, 0, 6.0, 4.0), width=0.805, kind="ntap").cell, True),
              ("ring_narrow_hole", ring(layout, db.DBox(0, 0, 0.21, 0.715), width=WIDTH, kind="ntap").cell, True),
              ("ring_square_hole", ring(layout, db.DBox(0, 0, 0.39, 0.39), width=WIDTH, kind="ntap").cell, True),
              ("ring_widest", ring(layout, db.DBox(0, 0, 1.0, 1.0), width=NTAP_RING_MAX, kind="ntap").cell, True),
              ("ntap_0.78", ntap(layout, w=0.78, l=0.78).cell, True),
              ("ntap_1", ntap(layout, w=1.0, l=1.0).cell, True)]

    # Enclose each pmos at the ring spacing, and once more a grid step closer
    for name in PMOS:
        device = layout.cell(name)
        for cut, clean in ((0.0, True), (tech.GRID, False)):
            holder = layout.create_cell(f"{name}_cut{round(cut / tech.DBU)}")
            holder.insert(db.CellInstArray(device.cell_index(), db.Trans()))
            inner = device.dbbox().enlarged(ring_spacing("ntap") - cut)
            guard = ring(layout, inner, width=WIDTH, kind="ntap").cell
            holder.insert(db.CellInstArray(guard.cell_index(), db.Trans()))
            wanted.append((holder.name, holder, clean))
    return wanted


@pytest.fixture(scope="module")
def drc_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drc")
    print("drc: drawing the pmos PCells", flush=True)
    layout = new_layout()
    layout.read(str(pmos_cells(folder)))
    checked = layout.create_cell("checked")

    # Set the structures 20 um apart, further than any rule reaches
    x, places = 0.0, {}
    for name, cell, clean in structures(layout):
        box = cell.dbbox()
        checked.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        places[name] = (db.DBox(x, 0, x + box.width(), box.height()).enlarged(1.0, 1.0), clean)
        x += box.width() + 20.0
    checked.flatten(-1, True)
    gds = folder / "checked.gds"
    layout.write(str(gds), db.SaveLayoutOptions())
    print(f"drc: running the kit's decks on {len(places)} structures in {gds}", flush=True)
    rules, violations = run_drc(gds, folder)

    found = {name: set() for name in places}
    found["elsewhere"] = set()
    for rule, points in violations:
        xs, ys = zip(*points) if points else ((0,), (0,))
        centre = db.DPoint((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
        where = next((name for name, (box, _) in places.items() if box.contains(centre)), "elsewhere")
        found[where].add(rule)
    return rules, places, found


def test_drc_decks_ran_the_rules(drc_result):
    print("drc: the decks declared the well, implant, latch-up and buried layer rules")
    rules, _, found = drc_result
    assert {"NW.a", "NW.e", "pSD.d1", "Cnt.g1", "LU.a", "LU.d", "NBL.a", "Act.b", "Act.e", "M1.b"} <= rules
    assert found["elsewhere"] == set()


@pytest.mark.parametrize("name", ["ring_small", "ring_large", "ring_narrow_hole", "ring_square_hole", "ring_widest",
                                  "ntap_0.78", "ntap_1", "pmos_1u_cut0", "pmos_2u_ng2_cut0"])
def test_drc_clean(drc_result, name):
    print(f"drc: {name} is clean")
    _, places, found = drc_result
    assert places[name][1]
    assert found[name] == set()


@pytest.mark.parametrize("name", ["pmos_1u_cut5", "pmos_2u_ng2_cut5"])
def test_drc_spacing_is_tight(drc_result, name):
    print(f"drc: {name}, one grid step inside the ring spacing, breaks pSD.d1")
    _, places, found = drc_result
    assert not places[name][1]
    assert found[name] == {"pSD.d1"}
