"""Guard ring check on built GDS"""

import json
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from annulus import tech
from annulus.layout import label, layer, new_layout, rect
from annulus.prims.mos import nmos
from annulus.prims.npn import npn
from annulus.prims.pmos import pmos
from annulus.prims.tap import RING_WIDTH, ring, ring_spacing, ring_width
from annulus.route import bound, via

ROOT = Path(__file__).resolve().parent.parent

# Clearance between a MOS and its ring, as the preamp draws its tails
MOS_GAP = 1.0

# Width of the gap cut into a ring, one grid step in nm
GAP = round(tech.GRID / tech.DBU)


def snap(box, step=tech.GRID):
    return db.DBox(math.floor(round(box.left / step, 6)) * step, math.floor(round(box.bottom / step, 6)) * step,
                   math.ceil(round(box.right / step, 6)) * step, math.ceil(round(box.top / step, 6)) * step)


class Scene:
    """Top cell built from the project's primitives."""

    def __init__(self, name="rings_case"):
        self.layout = new_layout()
        self.top = self.layout.create_cell(name)

    def place(self, drawn, x, y):
        self.top.insert(db.DCellInstArray(drawn.cell.cell_index(), db.DTrans(x, y)))
        return drawn.cell.dbbox().moved(x, y)

    def guard(self, boxes, kind="ptap", gap=None):
        """Ring of one kind round some placed boxes, at the clearance the preamp uses."""
        inner = snap(bound(boxes).enlarged(ring_spacing(kind) if gap is None else gap))
        drawn = ring(self.layout, inner, width=ring_width(kind), kind=kind)
        self.place(drawn, 0, 0)
        return drawn, inner

    def tie(self, drawn, name):
        """Label a ring's Metal1 in the top cell."""
        centre = drawn.port("TAP").box.center()
        label(self.top, "Metal1.text", name, centre.x, centre.y)

    def lift(self, drawn, name, cut=True):
        """Label a ring on a Metal2 strap, joined to its Metal1 by a Via1 unless cut is false."""
        box = drawn.port("TAP").box
        centre = box.center()
        if cut:
            via(self.top, "Metal1", "Metal2", centre.x, centre.y)
        rect(self.top, "Metal2", centre.x - 0.15, centre.y - 0.15, box.right + 2.0, centre.y + 0.15)
        label(self.top, "Metal2.text", name, box.right + 1.8, centre.y)

    def write(self, path):
        self.layout.write(str(path))
        return path


def cut_gap(drawn):
    """Cut a one-grid gap across the bottom side of a ring's Activ."""
    cell = drawn.cell
    index = layer(cell.layout(), "Activ")
    activ = db.Region(cell.shapes(index))
    box = activ.bbox()
    middle = box.center().x
    gap = db.Box(middle, box.bottom - 10, middle + GAP, box.bottom + 1000)
    cell.shapes(index).clear()
    cell.shapes(index).insert(activ - db.Region(gap))


def build(path, npn_ring=True, nmos_ring=True, pmos_ring="ntap", ptap_label="VSS", ntap_label="VDDA",
          ntap_via=True, gap=None):
    """flash5 preamp-like case: npn pair, nmos tail and pmos load, each group in its own ring."""
    scene = Scene()
    layout = scene.layout
    rings = {}

    # Place the npn pair and the nmos tail
    device = npn(layout, nx=1)
    npn_boxes = [scene.place(device, x, 0) for x in (0.0, 5.8)]
    tail = nmos(layout, w=2.0, l=0.5, ng=2)
    nmos_box = scene.place(tail, 2.0, -10.0)
    if npn_ring:
        rings["npn"] = scene.guard(npn_boxes)
    if nmos_ring:
        rings["nmos"] = scene.guard([nmos_box], gap=MOS_GAP)

    # Place the pmos load in a ring of the asked kind
    load = pmos(layout, w=2.0, l=0.5, ng=2)
    pmos_box = scene.place(load, 2.0, 10.0)
    if pmos_ring:
        rings["pmos"] = scene.guard([pmos_box], kind=pmos_ring, gap=None if pmos_ring == "ntap" else MOS_GAP)

    # Strap the tail ring to the npn ring, so that VSS reaches it through Metal1
    if "npn" in rings and "nmos" in rings:
        lower, upper = rings["nmos"][1], rings["npn"][1]
        rect(scene.top, "Metal1", 2.5, lower.top + RING_WIDTH / 2, 3.5, upper.bottom - RING_WIDTH / 2)

    # Label the supplies
    ptap_ring = rings.get("npn") or rings.get("nmos")
    if ptap_label and ptap_ring:
        scene.tie(ptap_ring[0], ptap_label)
    if ntap_label and "pmos" in rings:
        if pmos_ring == "ntap":
            scene.lift(rings["pmos"][0], ntap_label, cut=ntap_via)
        else:
            scene.tie(rings["pmos"][0], ntap_label)

    if gap:
        cut_gap(rings[gap][0])
    return scene.write(path)


def run(path, *options, cwd=ROOT, report=None):
    """Run the check's command line; return its exit code, output and report."""
    report = Path(report) if report else Path(str(path) + ".json")
    command = [sys.executable, "-m", "annulus.checks.rings", str(path), "--report", str(report), *options]
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd, timeout=300)
    output = result.stdout + result.stderr
    print(output, end="")
    data = json.loads(report.read_text()) if report.exists() else None
    return result.returncode, output, data


def failing(report):
    return sorted(row["kind"] for row in report["devices"] if not row["enclosed"])


def kinds(report):
    return sorted(row["kind"] for row in report["devices"])


# Passing layouts


def test_complete_rings_pass(tmp_path):
    print("rings: npn pair, nmos and pmos each in a closed ring tied to its supply")
    code, output, report = run(build(tmp_path / "complete.gds"))
    assert code == 0, output
    assert report["result"] == "pass"
    assert kinds(report) == ["nmos", "npn13G2", "npn13G2", "pmos"]
    for row in report["devices"]:
        expected = "ntap" if row["kind"] == "pmos" else "ptap"
        assert row["ring"]["kind"] == expected
        assert row["ring"]["problem"] is None
    tied = {row["kind"]: row["ring"]["labels"] for row in report["devices"]}
    assert tied == {"npn13G2": ["VSS"], "nmos": ["VSS"], "pmos": ["VDDA"]}
    assert "rings: all 4 devices lie in a closed guard ring" in output


@pytest.mark.parametrize("name", ["VDD", "VDDA"])
def test_ntap_ring_takes_either_supply(tmp_path, name):
    print(f"rings: pmos ring labelled {name} on Metal2 through Via1")
    code, output, report = run(build(tmp_path / f"ntap_{name}.gds", ntap_label=name))
    assert code == 0, output
    assert [row["ring"]["labels"] for row in report["devices"] if row["kind"] == "pmos"] == [[name]]


def test_real_preamp_passes(tmp_path):
    print("rings: flash5_preamp as annulus.cells writes it")
    folder = tmp_path / "gds"
    subprocess.run([sys.executable, "-m", "annulus.cells", "flash5_preamp", "-o", str(folder)],
                   check=True, cwd=ROOT, timeout=300)
    code, output, report = run(folder / "flash5_preamp.gds")
    assert code == 0, output
    assert report["cell"] == "flash5_preamp"
    assert kinds(report) == ["nmos", "nmos"] + ["npn13G2"] * 4
    rings = {row["kind"]: set() for row in report["devices"]}
    for row in report["devices"]:
        rings[row["kind"]].update(row["ring"]["cells"])
    assert rings == {"npn13G2": {"ring_npn"}, "nmos": {"ring_tail"}}


def test_default_report_path(tmp_path):
    print("rings: report written to build/rings/report.json by default")
    path = build(tmp_path / "complete.gds")
    command = [sys.executable, "-m", "annulus.checks.rings", str(path)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path, timeout=300)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0
    report = json.loads((tmp_path / "build" / "rings" / "report.json").read_text())
    assert report["result"] == "pass"


# Open rings


@pytest.mark.parametrize("group, victims", [("npn", ["npn13G2", "npn13G2"]), ("nmos", ["nmos"]), ("pmos", ["pmos"])])
def test_one_grid_gap_fails(tmp_path, group, victims):
    print(f"rings: {GAP} nm gap in the Activ of the {group} ring")
    code, output, report = run(build(tmp_path / f"gap_{group}.gds", gap=group))
    assert code == 1, output
    assert report["result"] == "fail"
    assert failing(report) == victims
    for row in report["devices"]:
        if not row["enclosed"]:
            assert "is not closed" in row["reason"]


# Supply labels


@pytest.mark.parametrize("options, victims", [
    ({"ptap_label": None}, ["nmos", "npn13G2", "npn13G2"]),
    ({"ntap_label": None}, ["pmos"]),
    ({"ptap_label": "VDD"}, ["nmos", "npn13G2", "npn13G2"]),
    ({"ntap_label": "VSS"}, ["pmos"]),
    ({"ntap_via": False}, ["pmos"]),
], ids=["ptap_unlabelled", "ntap_unlabelled", "ptap_labelled_VDD", "ntap_labelled_VSS", "ntap_label_off_net"])
def test_ring_without_its_supply_fails(tmp_path, options, victims):
    print(f"rings: ring not tied to its supply, {options}")
    code, output, report = run(build(tmp_path / "untied.gds", **options))
    assert code == 1, output
    assert failing(report) == victims
    for row in report["devices"]:
        if not row["enclosed"]:
            assert "not tied to" in row["reason"]


# Missing and wrong rings


@pytest.mark.parametrize("options, victim", [({"npn_ring": False}, "npn13G2"), ({"nmos_ring": False}, "nmos"),
                                             ({"pmos_ring": None}, "pmos")])
def test_device_without_ring_fails(tmp_path, options, victim):
    print(f"rings: {victim} drawn without a ring")
    code, output, report = run(build(tmp_path / "bare.gds", **options))
    assert code == 1, output
    victims = [victim] * (2 if victim == "npn13G2" else 1)
    assert failing(report) == victims
    for row in report["devices"]:
        if not row["enclosed"]:
            assert row["reason"].startswith("no closed")
    assert f"rings: {len(victims)} of 4 devices lack a guard ring" in output


def test_pmos_in_ptap_ring_fails(tmp_path):
    print("rings: pmos inside a ptap ring tied to VSS")
    code, output, report = run(build(tmp_path / "pmos_ptap.gds", pmos_ring="ptap", ntap_label="VSS"))
    assert code == 1, output
    assert failing(report) == ["pmos"]
    reason = [row["reason"] for row in report["devices"] if row["kind"] == "pmos"][0]
    assert reason.startswith("only ptap ring") and "needs a closed ntap ring" in reason


def draw_loose(path, order):
    """npn and nmos without rings, drawn in the given order, beside a ringed nmos."""
    scene = Scene()
    layout = scene.layout
    for kind in order:
        if kind == "npn":
            scene.place(npn(layout, nx=1), 0.0, 0.0)
        else:
            scene.place(nmos(layout, w=1.0, l=0.13), 10.0, 0.0)
    ringed = scene.place(nmos(layout, w=1.0, l=0.13), 20.0, 0.0)
    drawn, _ = scene.guard([ringed], gap=MOS_GAP)
    scene.tie(drawn, "VSS")
    return scene.write(path)


@pytest.mark.parametrize("order", [("npn", "nmos"), ("nmos", "npn")], ids=["npn_first", "nmos_first"])
def test_two_failing_devices_in_either_order(tmp_path, order):
    print(f"rings: two devices without rings, drawn {' then '.join(order)}")
    code, output, report = run(draw_loose(tmp_path / "loose.gds", order))
    assert code == 1, output
    assert failing(report) == ["nmos", "npn13G2"]
    assert kinds(report) == ["nmos", "nmos", "npn13G2"]
    assert output.count("rings: FAIL") == 2


def test_both_orders_give_one_report(tmp_path):
    print("rings: report rows do not depend on the order of drawing")
    reports = []
    for order in (("npn", "nmos"), ("nmos", "npn")):
        path = draw_loose(tmp_path / f"loose_{order[0]}.gds", order)
        code, _, report = run(path)
        assert code == 1
        reports.append([(row["kind"], row["box"], row["enclosed"], row["reason"]) for row in report["devices"]])
    assert reports[0] == reports[1]


def test_npn_own_tie_is_no_guard_ring(tmp_path):
    print("rings: npn whose own tie ring has contacts, Metal1 and VSS, with no guard ring")
    scene = Scene()
    device = npn(scene.layout, nx=1)

    # Contact the tie ring of the device cell and cover it with Metal1
    hull = db.DPolygon(db.DBox(-3.1, -3.08, 3.1, 3.53))
    hull.insert_hole(db.DBox(-2.7, -2.68, 2.7, 3.13))
    device.cell.shapes(layer(scene.layout, "Metal1")).insert(hull)
    for index in range(8):
        x = -2.4 + index * 0.6
        rect(device.cell, "Cont", x, -2.96, x + 0.16, -2.8)
        rect(device.cell, "Cont", x, 3.25, x + 0.16, 3.41)
    scene.place(device, 0, 0)
    label(scene.top, "Metal1.text", "VSS", 0.0, -2.9)

    code, output, report = run(scene.write(tmp_path / "own_tie.gds"))
    assert code == 1, output
    assert failing(report) == ["npn13G2"]
    assert report["devices"][0]["reason"] == "no closed ptap ring encloses it"
    ties = [row for row in report["rings"] if row["cells"] == [device.cell.name]]
    assert len(ties) == 1 and ties[0]["tied"] and ties[0]["problem"] is None


# Inputs the check cannot run on


def write_truncated(path):
    build(path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def write_ring_only(path):
    scene = Scene()
    drawn = ring(scene.layout, db.DBox(0, 0, 5, 5))
    scene.place(drawn, 0, 0)
    scene.tie(drawn, "VSS")
    scene.write(path)


def write_two_tops(path):
    scene = Scene()
    scene.place(npn(scene.layout, nx=1), 0, 0)
    rect(scene.layout.create_cell("stray"), "Metal1", 0, 0, 1, 1)
    scene.write(path)


@pytest.mark.parametrize("writer, words", [
    (None, "does not exist"),
    (lambda path: path.write_text("flash5 preamp, not a layout\n"), "could not be read"),
    (lambda path: path.write_bytes(b""), "could not be read"),
    (write_truncated, "could not be read"),
    (write_ring_only, "holds no npn13G2 and no MOS device"),
    (write_two_tops, "has 2 top cells"),
], ids=["missing", "garbled", "empty", "truncated", "no_device", "two_top_cells"])
def test_cannot_run_exits_2(tmp_path, writer, words):
    print(f"rings: input the check cannot run on, expecting '{words}'")
    path = tmp_path / "input.gds"
    if writer:
        writer(path)
    code, output, report = run(path)
    assert code == 2, output
    assert "rings: error:" in output and words in output
    assert report["result"] == "error"
    assert "rings: pass" not in output


def test_unknown_cell_exits_2(tmp_path):
    print("rings: --cell names a cell the file lacks")
    code, output, report = run(build(tmp_path / "complete.gds"), "--cell", "flash5_nocell")
    assert code == 2, output
    assert "has no cell flash5_nocell" in output
    assert report["result"] == "error"


def test_cell_option_picks_a_top(tmp_path):
    print("rings: --cell picks one of two top cells")
    path = tmp_path / "two.gds"
    write_two_tops(path)
    code, output, report = run(path, "--cell", "rings_case")
    assert code == 1, output
    assert report["cell"] == "rings_case"
    assert failing(report) == ["npn13G2"]
