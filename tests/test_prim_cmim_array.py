"""cmim-array primitive"""

import math
import re
import statistics
import subprocess
import sys

import klayout.db as db
import pytest

from annulus import tech
from annulus.cli import main
from annulus.layout import ParameterError, new_layout
from annulus.prims import cmim, cmim_array
from annulus.spice import RunFailed, bench, figures_of
from geometry import labels as labels_of, shapes






def halves_in_layout(cell):
    """MIM boxes of each half, found from the TopMetal1 shape under the half's label."""
    plates = shapes(cell, "TopMetal1").merged()
    dielectric = shapes(cell, "MIM")
    labels = {name: point.to_itype(tech.DBU) for name, point in labels_of(cell, "TopMetal1.text").items()}
    found = {}
    for half in cmim_array.HALVES:
        point = db.Region(db.Box(labels[half], labels[half]).enlarged(1))
        net = plates.interacting(point)
        assert net.count() == 1, f"label {half} sits on {net.count()} TopMetal1 shapes"
        found[half] = [polygon.bbox() for polygon in dielectric.interacting(net).each()]
    return found


def centre(boxes):
    return (sum(box.center().x for box in boxes) / len(boxes), sum(box.center().y for box in boxes) / len(boxes))


def draw(**params):
    layout = new_layout()
    return layout, cmim_array.cmim_array(layout, **params)


@pytest.mark.parametrize("units, dummies", [((4, 4), 1), ((2, 2), 1), ((6, 8), 0), ((3, 4), 2)])
def test_halves_share_their_centroid(units, dummies):
    print(f"cmim-array: centroids of A and B in a {units[0]}x{units[1]} layout with {dummies} rings of dummies")
    layout, drawn = draw(units=units, centroid=True, dummies=dummies)
    found = halves_in_layout(drawn.cell)
    count = units[0] * units[1] // 2
    assert len(found["A"]) == len(found["B"]) == count
    assert not set(map(str, found["A"])) & set(map(str, found["B"]))
    assert centre(found["A"]) == pytest.approx(centre(found["B"]), abs=1e-6)


def test_side_by_side_halves_differ():
    print("cmim-array: centroids of A and B side by side")
    layout, drawn = draw(units=(4, 4), centroid=False, dummies=1)
    found = halves_in_layout(drawn.cell)
    assert len(found["A"]) == len(found["B"]) == 8
    (a_x, a_y), (b_x, b_y) = centre(found["A"]), centre(found["B"])
    assert a_x < b_x - 10
    assert a_y == pytest.approx(b_y)


@pytest.mark.parametrize("units, centroid", [((4, 4), True), ((6, 2), True), ((3, 4), True), ((3, 2), False)])
def test_order_centroids(units, centroid):
    print(f"cmim-array: order of {units} centroid={centroid}")
    halves = cmim_array.order(units, centroid)
    assert len(halves) == units[0] * units[1]
    assert sorted(halves.values()).count("A") == len(halves) // 2
    same = cmim_array.centroid_of(halves, "A") == pytest.approx(cmim_array.centroid_of(halves, "B"))
    assert same == centroid


def test_dummies_are_shorted_to_the_bottom_plate():
    print("cmim-array: every dummy plate lands a TopVia1 on the Metal5 sheet")
    layout, drawn = draw(units=(4, 4), centroid=True, dummies=1)
    cell = drawn.cell
    plates = shapes(cell, "TopMetal1").merged()
    dielectric = shapes(cell, "MIM")
    assert dielectric.count() == 36
    labels = {name: point.to_itype(tech.DBU) for name, point in labels_of(cell, "TopMetal1.text").items()}
    active = db.Region()
    for point in labels.values():
        active += plates.interacting(db.Region(db.Box(point, point).enlarged(1)))
    dummies = plates - active
    assert dummies.count() == 20
    assert dummies.interacting(shapes(cell, "TopVia1")).count() == 20
    assert dummies.interacting(dielectric).count() == 20
    assert shapes(cell, "Metal5").merged().count() == 1


@pytest.mark.parametrize("w, l", [(10.0, 10.0), (40.0, 25.0), (2.4, 2.4), (3.2, 5.005)])
def test_spacing_of_units_and_tracks(w, l):
    print(f"cmim-array: Mim.b, TM1.a and TM1.b with {w} x {l} um units")
    layout, drawn = draw(units=(2, 2), centroid=True, dummies=1, w=w, l=l)
    cell = drawn.cell

    def nm(name):
        return round(tech.RULES[name] / tech.DBU)

    assert shapes(cell, "MIM").space_check(nm("Mim.b")).is_empty()
    assert shapes(cell, "TopMetal1").merged().space_check(nm("TM1.b")).is_empty()
    assert shapes(cell, "TopMetal1").merged().width_check(nm("TM1.a")).is_empty()


def test_ports_are_labelled_on_their_metal():
    print("cmim-array: A, B and BOT labels on metal in the top cell")
    layout, drawn = draw()
    cell = drawn.cell
    assert [(port.name, port.layer) for port in drawn.ports] == [("A", "TopMetal1"), ("B", "TopMetal1"), ("BOT", "Metal5")]
    for metal, names in (("TopMetal1", ["A", "B"]), ("Metal5", ["BOT"])):
        labels = {name: point.to_itype(tech.DBU) for name, point in labels_of(cell, f"{metal}.text").items()}
        assert sorted(labels) == names
        for point in labels.values():
            probe = db.Region(db.Box(point, point).enlarged(1))
            assert not (shapes(cell, metal) & probe).is_empty()


@pytest.mark.parametrize("units, centroid, dummies", [
    ((4, 4), True, 0),
    ((2, 2), True, 1),
    ((2, 6), True, 1),
    ((1, 4), True, 0),
    ((3, 2), False, 1),
    ((16, 16), True, 0),
    ((14, 14), True, 1),
])
def test_accepts_just_inside(units, centroid, dummies):
    print(f"cmim-array: {units} centroid={centroid} dummies={dummies} accepted")
    cmim_array.check(units, centroid, dummies)


@pytest.mark.parametrize("units, centroid, dummies, words", [
    ((3, 3), True, 1, "9 units, which no common centroid splits"),
    ((2, 3), True, 1, "6 units, which no common centroid splits"),
    ((3, 3), False, 1, "9 units, which no two equal halves split"),
    ((4, 4), True, -1, "dummies = -1 is negative"),
    ((0, 4), True, 1, "columns = 0 is under 1"),
    ((4, -4), True, 1, "rows = -4 is under 1"),
    ((16, 17), True, 0, "272 units, over the 256"),
    ((14, 16), True, 1, "288 units, over the 256"),
    ((4.0, 4), True, 1, "columns = 4.0 is not an integer"),
    ((4, 4), True, 1.5, "dummies = 1.5 is not an integer"),
    ((4, 4, 4), True, 1, "not a (columns, rows) pair"),
])
def test_refuses_just_past(units, centroid, dummies, words):
    print(f"cmim-array: {units} centroid={centroid} dummies={dummies} refused")
    with pytest.raises(ParameterError, match=re.escape(words)):
        draw(units=units, centroid=centroid, dummies=dummies)


@pytest.mark.parametrize("text, units", [("4x4", (4, 4)), ("2x6", (2, 6)), (" 6 x 2 ", (6, 2)), ("-1x4", (-1, 4))])
def test_parses_units(text, units):
    print(f"cmim-array: units {text!r}")
    assert cmim_array.parse_units(text) == units


@pytest.mark.parametrize("text", ["4by4", "4x", "x4", "4x4x4", "", "4.0x4"])
def test_refuses_garbled_units(text):
    print(f"cmim-array: units {text!r} refused")
    with pytest.raises(ParameterError, match="is not COLUMNSxROWS"):
        cmim_array.parse_units(text)


def test_refuses_a_unit_that_the_kit_cannot_draw():
    print("cmim-array: unit w = 2.395 um refused")
    with pytest.raises(ParameterError, match="w = 2.395 um is under 2.4 um"):
        draw(w=2.395)


def test_netlist_names_the_ports_and_every_unit():
    print("cmim-array: netlist of 4x4 with one ring of dummies")
    text = cmim_array.netlist("cmimarray", (4, 4), True, 1, 10.0, 10.0)
    lines = text.splitlines()
    assert lines[0].startswith("* cmimarray: 4x4 cap_cmim units")
    assert lines[1] == ".subckt cmimarray A B BOT"
    units = [line.split() for line in lines if "cap_cmim" in line and not line.startswith("*")]
    assert len(units) == 36
    assert sum(1 for words in units if words[1:3] == ["A", "BOT"]) == 8
    assert sum(1 for words in units if words[1:3] == ["B", "BOT"]) == 8
    assert sum(1 for words in units if words[1:3] == ["BOT", "BOT"]) == 20
    assert all(words[3:] == ["cap_cmim", "w=10u", "l=10u"] for words in units)
    assert len({words[0] for words in units}) == 36
    assert lines[-1] == ".ends"
    assert not any(" m=" in line for line in lines)


def run(argv, capsys):
    status = main(argv)
    error = capsys.readouterr().err
    return status, error


def test_cli_writes_layout_and_netlist(tmp_path, capsys):
    print("cli: cmim-array --units 4x4 --centroid --dummies 1")
    output = tmp_path / "cmimarray.gds"
    status, error = run(["prim", "cmim-array", "--units", "4x4", "--centroid", "--dummies", "1", "-o", str(output)], capsys)
    assert status == 0, error
    layout = db.Layout()
    layout.read(str(output))
    assert layout.top_cell().name == "cmimarray"
    netlist = output.with_suffix(".spice").read_text()
    assert ".subckt cmimarray A B BOT" in netlist
    assert netlist.count("cap_cmim w=10u l=10u") == 36


@pytest.mark.parametrize("argv, words", [
    (["--units", "3x3", "--centroid"], "3x3 has 9 units"),
    (["--units", "2x3", "--centroid"], "2x3 has 6 units"),
    (["--dummies", "-1"], "dummies = -1"),
    (["--units", "4by4"], "units = '4by4'"),
    (["--units", "0x4"], "columns = 0"),
    (["--units", "16x17", "--dummies", "0"], "over the 256"),
    (["--dummies", "one"], "invalid int value"),
])
def test_cli_bad_arguments_fail_in_one_line(argv, words, tmp_path, capsys):
    print(f"cli: cmim-array {' '.join(argv)} refused")
    output = tmp_path / "array.gds"
    status, error = run(["prim", "cmim-array", *argv, "-o", str(output)], capsys)
    assert status == 2
    assert words in error
    assert error.count("\n") == 1 and error.startswith("annulus: error:")
    assert not output.exists()


def test_cli_script_exits_non_zero():
    print("cli: python -m annulus.cli cmim-array --units 4by4")
    result = subprocess.run([sys.executable, "-m", "annulus.cli", "prim", "cmim-array", "--units", "4by4"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "4by4" in result.stderr


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmim_array")
    cmim_array.write(folder / "cmimarray.gds")
    return folder


def test_bench_capacitance_matches_the_pcell_formula(schematic):
    print("bench: half capacitances of the 4x4 schematic at tt against 8 units by the PCell's formula")
    result = bench(schematic, "cmim_tt", "cmim_array.sp", netlists=[schematic / "cmimarray.spice"])
    figures = figures_of(result, ["c_a_pf", "c_b_pf", "ratio_error_pct"])
    hand = 8 * cmim.capacitance(cmim_array.UNIT, cmim_array.UNIT) * 1e12
    print(f"bench: C_A {figures['c_a_pf']:.4f} pF, C_B {figures['c_b_pf']:.4f} pF, hand {hand:.4f} pF")

    # The model leaves out the PCell's 0.01 um width delta, 0.2 % at 10 um
    assert figures["c_a_pf"] == pytest.approx(hand, rel=0.005)
    assert figures["c_b_pf"] == pytest.approx(hand, rel=0.005)
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_bench_ratio_sigma_matches_the_mismatch_model(schematic):
    samples = 20
    print(f"bench: ratio error sigma over {samples} mismatch samples of the 4x4 schematic at tt")
    values = []
    for seed in range(1, samples + 1):
        result = bench(schematic, f"cmim_seed{seed}", "cmim_array.sp", netlists=[schematic / "cmimarray.spice"],
                       mismatch=["cap"], seed=seed)
        values.append(figures_of(result, ["ratio_error_pct"])["ratio_error_pct"])
    sigma = statistics.stdev(values)

    # One unit varies by 1 % / sqrt(area in um2), and each half holds 8 of them
    per_unit = 1.0 / math.sqrt(cmim_array.UNIT * cmim_array.UNIT)
    hand = per_unit * math.sqrt(2 / 8)
    print(f"bench: sigma {sigma:.4f} %, hand {hand:.4f} %")
    assert len(set(values)) == samples
    assert sigma == pytest.approx(hand, rel=0.3)


def test_bench_sign_follows_the_larger_half(schematic, tmp_path):
    print("bench: one A unit 11 um wide gives C_A / C_B - 1 of +1.24 %")
    text = (schematic / "cmimarray.spice").read_text()
    wide = tmp_path / "cmimarray.spice"
    wide.write_text(text.replace("XA1 A BOT cap_cmim w=10u", "XA1 A BOT cap_cmim w=11u", 1))
    figures = figures_of(bench(tmp_path, "cmim_wide", "cmim_array.sp", netlists=[wide]), ["ratio_error_pct"])

    # Take the model's plain area and perimeter terms: 151.6 fF a unit, 166.68 fF for 11 x 10 um
    hand = (7 * 151.6 + 166.68) / (8 * 151.6) - 1
    assert figures["ratio_error_pct"] == pytest.approx(hand * 100, rel=0.01)


def test_bench_without_the_cell_fails(tmp_path):
    print("bench: a netlist without cmimarray must fail")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "cmim_empty", "cmim_array.sp", netlists=[empty]), ["ratio_error_pct"])
