"""Tap shield check on built GDS"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from annulus import tech
from annulus.checks import shields
from annulus.layout import label, layer, new_layout, rect
from annulus.route import via

ROOT = Path(__file__).resolve().parent.parent

# Spacing of the shield hole from the tap's Metal2 pad, as drawn and at the edge of the excuse
SPACING = tech.RULES["Mn.b"]
EDGE = SPACING + tech.GRID

# Metal3 route of each tap, from its via stack at x = 0
ROUTE_END = 20.0
ROUTE_HALF = 0.2

# Half side of the landing pads that the via helper draws
PAD_HALF = 0.145

# Metal2 shield round each route
SHIELD_LEFT, SHIELD_RIGHT, SHIELD_HALF = -1.5, 21.5, 1.5

# Gaps cross the route but leave the shield in one piece, so that its single tie still grounds all of it
SLOT_HALF = ROUTE_HALF + 0.3

# Rows of the taps
PITCH = 4.0


class Scene:
    """Tap routes on Metal3 over Metal2 shields, one row per tap."""

    def __init__(self):
        self.layout = new_layout()
        self.top = self.layout.create_cell("shields_case")

    def tap(self, name, y, spacing=SPACING, gaps=(), tied=True, route=True, labels=None):
        """Tap stub on Metal1, a stack to Metal3 through a hole in the shield, and its route."""
        top = self.top
        rect(top, "Metal1", -1.0, y - PAD_HALF, PAD_HALF, y + PAD_HALF)
        via(top, "Metal1", "Metal2", 0.0, y)
        via(top, "Metal2", "Metal3", 0.0, y)
        if route:
            rect(top, "Metal3", -PAD_HALF, y - ROUTE_HALF, ROUTE_END, y + ROUTE_HALF)
        for text in labels or [name]:
            label(top, "Metal1.text", text, -0.8, y)

        # Cut the hole round the pad and the gaps across the route out of the shield
        shield = db.Region(db.DBox(SHIELD_LEFT, y - SHIELD_HALF, SHIELD_RIGHT, y + SHIELD_HALF).to_itype(tech.DBU))
        hole = PAD_HALF + spacing
        shield -= db.Region(db.DBox(-hole, y - hole, hole, y + hole).to_itype(tech.DBU))
        for x, width in gaps:
            shield -= db.Region(db.DBox(x, y - SLOT_HALF, x + width, y + SLOT_HALF).to_itype(tech.DBU))
        top.shapes(layer(self.layout, "Metal2")).insert(shield)

        # Tie the shield to VSS through Via2 and a labelled Metal3 pad
        if tied:
            via(top, "Metal2", "Metal3", ROUTE_END + 1.0, y + 1.0)
            label(top, "Metal3.text", "VSS", ROUTE_END + 1.0, y + 1.0)

    def ground(self, y):
        """VSS on a Metal2 strip of its own."""
        rect(self.top, "Metal2", SHIELD_LEFT, y - 0.2, SHIELD_RIGHT, y + 0.2)
        label(self.top, "Metal2.text", "VSS", 0.0, y)

    def resistor(self, lower, upper):
        """Poly body from one tap stub to another, contacted at both ends."""
        rect(self.top, "GatPoly", -0.9, lower - 0.2, -0.5, upper + 0.2)
        for y in (lower, upper):
            rect(self.top, "Cont", -0.78, y - 0.08, -0.62, y + 0.08)

    def write(self, path):
        self.layout.write(str(path))
        return path


def one_tap(path, **options):
    scene = Scene()
    scene.tap("TAP1", 0.0, **options)
    return scene.write(path)


def run(capsys, path, *options, nets="TAP*", expect=1):
    """Run the check's main; return its exit code, output and report."""
    report = Path(str(path) + ".json")
    argv = [str(path), "--nets", nets, "--expect", str(expect), "--route", "m3", "--shield", "m2",
            "--ground", "VSS", "--report", str(report), *options]
    code = shields.main(argv)
    captured = capsys.readouterr()
    output = captured.out + captured.err
    print(output, end="")
    data = json.loads(report.read_text()) if report.exists() else None
    return code, output, data


def area(width, length=2 * ROUTE_HALF):
    return round(width * length, 6)


# Shielded routes


def test_shielded_route_passes(tmp_path, capsys):
    print("shields: Metal3 route over a VSS shield on Metal2, hole at Mn.b round the stack")
    code, output, report = run(capsys, one_tap(tmp_path / "shielded.gds"))
    assert code == 0, output
    assert report["result"] == "pass"
    assert report["found"] == 1 and report["ground_nets"] == 1
    row = report["taps"][0]
    assert row["net"] == "TAP1" and row["passed"]
    assert row["uncovered_um2"] == 0 and row["worst_box"] is None
    assert row["route_um2"] == area(ROUTE_END + PAD_HALF)
    assert "shields: all 1 tap net matching TAP* lie over the VSS shield on Metal2" in output


def test_taps_on_one_resistor_stay_apart(tmp_path, capsys):
    print("shields: two taps joined by a contacted poly body are two nets")
    scene = Scene()
    scene.tap("TAP1", 0.0)
    scene.tap("TAP2", PITCH)
    scene.resistor(0.0, PITCH)
    code, output, report = run(capsys, scene.write(tmp_path / "resistor.gds"), expect=2)
    assert code == 0, output
    assert [row["net"] for row in report["taps"]] == ["TAP1", "TAP2"]


def test_tap_drawn_in_a_placed_cell_passes(tmp_path, capsys):
    print("shields: the shielded tap drawn in a cell placed rotated and moved in the top cell")
    scene = Scene()
    scene.tap("TAP1", 0.0)
    ladder = scene.layout.create_cell("shields_ladder")
    ladder.insert(db.DCellInstArray(scene.top.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(50.0, 10.0))))
    code, output, report = run(capsys, scene.write(tmp_path / "placed.gds"))
    assert code == 0, output
    assert report["cell"] == "shields_ladder"
    assert report["taps"][0]["route_um2"] == area(ROUTE_END + PAD_HALF)


# Gaps in the shield


def test_one_grid_gap_fails(tmp_path, capsys):
    print(f"shields: {tech.GRID} um gap across the shield under the route")
    code, output, report = run(capsys, one_tap(tmp_path / "gap.gds", gaps=[(10.0, tech.GRID)]))
    assert code == 1, output
    row = report["taps"][0]
    assert not row["passed"]
    assert row["uncovered_um2"] == area(tech.GRID)
    assert row["worst_box"] == [10.0, -ROUTE_HALF, 10.005, ROUTE_HALF]
    assert "shields: FAIL  TAP1" in output


@pytest.mark.parametrize("spacing, passes", [(SPACING, True), (EDGE, True), (EDGE + tech.GRID, False)],
                         ids=["at_Mn.b", "at_the_excuse_edge", "one_grid_past_the_edge"])
def test_hole_round_the_stack(tmp_path, capsys, spacing, passes):
    print(f"shields: shield hole {spacing:.3f} um from the tap's Metal2 pad, excuse {shields.EXCUSE:.3f} um")
    code, output, report = run(capsys, one_tap(tmp_path / "hole.gds", spacing=spacing))
    row = report["taps"][0]
    if passes:
        assert code == 0, output
        assert row["uncovered_um2"] == 0
    else:
        assert code == 1, output
        assert row["uncovered_um2"] == area(tech.GRID)
        assert row["worst_box"] == [round(PAD_HALF + EDGE, 3), -ROUTE_HALF, round(PAD_HALF + EDGE + tech.GRID, 3),
                                    ROUTE_HALF]


def test_untied_shield_fails(tmp_path, capsys):
    print("shields: shield tied to nothing, VSS on a strip of its own")
    scene = Scene()
    scene.tap("TAP1", 0.0, tied=False)
    scene.ground(-PITCH)
    code, output, report = run(capsys, scene.write(tmp_path / "untied.gds"))
    assert code == 1, output
    row = report["taps"][0]
    assert row["uncovered_um2"] == area(ROUTE_END - PAD_HALF - EDGE)
    assert "outside the VSS shield" in row["reason"]


# Worst first


@pytest.mark.parametrize("first_gap, second_gap", [(0.005, 0.02), (0.02, 0.005)], ids=["TAP2_worse", "TAP1_worse"])
def test_worse_net_first(tmp_path, capsys, first_gap, second_gap):
    print(f"shields: TAP1 with a {first_gap} um gap, TAP2 with a {second_gap} um gap")
    scene = Scene()
    scene.tap("TAP1", 0.0, gaps=[(10.0, first_gap)])
    scene.tap("TAP2", PITCH, gaps=[(10.0, second_gap)])
    code, output, report = run(capsys, scene.write(tmp_path / "two.gds"), expect=2)
    assert code == 1, output
    worse = "TAP1" if first_gap > second_gap else "TAP2"
    assert [row["net"] for row in report["taps"]][0] == worse
    assert [row["uncovered_um2"] for row in report["taps"]] == [area(0.02), area(0.005)]
    assert output.index(f"FAIL  {worse}") < output.index(f"FAIL  {'TAP2' if worse == 'TAP1' else 'TAP1'}")


@pytest.mark.parametrize("gaps", [[(5.0, 0.005), (15.0, 0.02)], [(5.0, 0.02), (15.0, 0.005)]],
                         ids=["wider_gap_last", "wider_gap_first"])
def test_worst_piece_of_a_net(tmp_path, capsys, gaps):
    print(f"shields: one route over two gaps {gaps}")
    code, output, report = run(capsys, one_tap(tmp_path / "pieces.gds", gaps=gaps))
    assert code == 1, output
    row = report["taps"][0]
    x, width = max(gaps, key=lambda gap: gap[1])
    assert row["pieces"] == 2
    assert row["worst_box"] == [x, -ROUTE_HALF, x + width, ROUTE_HALF]
    assert row["uncovered_um2"] == area(0.025)


# Tap labels and nets


def test_no_matching_label_fails(tmp_path, capsys):
    print("shields: no label matches REF*")
    code, output, report = run(capsys, one_tap(tmp_path / "shielded.gds"), nets="REF*")
    assert code == 1, output
    assert report["problems"] == ["no net carries a label matching REF*"]


@pytest.mark.parametrize("expect", [2, 0], ids=["one_more", "one_fewer"])
def test_expect_differs_fails(tmp_path, capsys, expect):
    print(f"shields: one tap net found, {expect} expected")
    code, output, report = run(capsys, one_tap(tmp_path / "shielded.gds"), expect=expect)
    assert code == 1, output
    assert report["problems"] == [f"the count of nets matching TAP* is 1, not the expected {expect}"]


def test_two_tap_labels_on_one_net_fail(tmp_path, capsys):
    print("shields: Metal1 bridge between the stubs of TAP15 and TAP16")
    scene = Scene()
    scene.tap("TAP15", 0.0)
    scene.tap("TAP16", PITCH)
    rect(scene.top, "Metal1", -1.0, 0.0, -0.7, PITCH)
    code, output, report = run(capsys, scene.write(tmp_path / "bridge.gds"), expect=2)
    assert code == 1, output
    assert report["found"] == 1
    assert report["taps"][0]["net"] == "TAP15,TAP16"
    assert "a short between taps" in report["taps"][0]["reason"]


def test_one_label_on_two_nets_fails(tmp_path, capsys):
    print("shields: label TAP1 on two separate nets")
    scene = Scene()
    scene.tap("TAP1", 0.0)
    scene.tap("TAP1", PITCH)
    code, output, report = run(capsys, scene.write(tmp_path / "twice.gds"), expect=2)
    assert code == 1, output
    assert report["problems"] == ["label TAP1 names 2 separate nets"]


def test_tap_shorted_to_ground_fails(tmp_path, capsys):
    print("shields: tap net labelled VSS as well")
    code, output, report = run(capsys, one_tap(tmp_path / "grounded.gds", labels=["TAP1", "VSS"]))
    assert code == 1, output
    assert report["taps"][0]["reason"] == "is shorted to the ground VSS"


def test_tap_without_route_fails(tmp_path, capsys):
    print("shields: tap net with its Metal3 stack pad and no Metal3 route")
    code, output, report = run(capsys, one_tap(tmp_path / "bare.gds", route=False))
    assert code == 1, output
    assert report["taps"][0]["reason"] == "has no Metal3 route beyond its via pads"


def test_label_off_metal_fails(tmp_path, capsys):
    print("shields: a second tap label beside all metal")
    scene = Scene()
    scene.tap("TAP1", 0.0)
    label(scene.top, "Metal3.text", "TAP2", 0.0, -5.0)
    code, output, report = run(capsys, scene.write(tmp_path / "stray.gds"), expect=2)
    assert code == 1, output
    assert "label TAP2 on Metal3.text at 0, -5 lies on no metal" in report["problems"]


# Inputs the check cannot run on


def write_truncated(path):
    one_tap(path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def write_two_tops(path):
    scene = Scene()
    scene.tap("TAP1", 0.0)
    rect(scene.layout.create_cell("stray"), "Metal1", 0, 0, 1, 1)
    scene.write(path)


@pytest.mark.parametrize("writer, options, words", [
    (None, [], "does not exist"),
    (lambda path: path.write_text("flash5 ladder, not a layout\n"), [], "could not be read"),
    (lambda path: path.write_bytes(b""), [], "could not be read"),
    (write_truncated, [], "could not be read"),
    (lambda path: new_layout().write(str(path)), [], "has no top cell"),
    (write_two_tops, [], "has 2 top cells"),
    (one_tap, ["--ground", "VDD"], "no net of shields_case carries the ground label VDD"),
    (one_tap, ["--route", "m9"], "unknown layer name m9"),
    (one_tap, ["--shield", "Metal2"], "unknown layer name Metal2"),
    (one_tap, ["--shield", "m3"], "the route and the shield are both on Metal3"),
], ids=["missing", "garbled", "empty", "truncated", "no_top_cell", "two_top_cells", "no_ground", "unknown_route",
        "unknown_shield", "route_is_shield"])
def test_cannot_run_exits_2(tmp_path, capsys, writer, options, words):
    print(f"shields: input the check cannot run on, expecting '{words}'")
    path = tmp_path / "input.gds"
    if writer:
        writer(path)
    code, output, report = run(capsys, path, *options)
    assert code == 2, output
    assert "shields: error:" in output and words in output
    assert report["result"] == "error"
    assert "shields: all" not in output


# Command lines


def test_module_command_line(tmp_path):
    print("shields: python -m annulus.checks.shields with the default report path")
    path = one_tap(tmp_path / "shielded.gds", gaps=[(10.0, tech.GRID)])
    command = [sys.executable, "-m", "annulus.checks.shields", str(path), "--nets", "TAP*", "--expect", "1"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path, timeout=120)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 1
    report = json.loads((tmp_path / "build" / "shields" / "report.json").read_text())
    assert report["taps"][0]["uncovered_um2"] == area(tech.GRID)


def test_klayout_runs_the_check(tmp_path):
    print("shields: a one-grid gap run by klayout -b in KLayout's own Python")
    path = one_tap(tmp_path / "case.gds", gaps=[(10.0, tech.GRID)])
    report = tmp_path / "klayout.json"
    script = ROOT / "annulus" / "checks" / "shields.py"
    arguments = f"{path} --nets TAP* --expect 1 --report {report}"
    command = [shutil.which("klayout") or "klayout", "-b", "-r", str(script), "-rd", f"arguments={arguments}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path, timeout=120)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 1
    assert json.loads(report.read_text())["taps"][0]["uncovered_um2"] == area(tech.GRID)


# Tap nets on metals other than the route


def detour(path, side):
    """One shielded tap with a square of Metal4 side um on its route, or a strip where side is None."""
    scene = Scene()
    scene.tap("TAP1", 0.0)
    via(scene.top, "Metal3", "Metal4", 5.0, 0.0)
    if side is None:
        rect(scene.top, "Metal4", 5.0 - PAD_HALF, -PAD_HALF, 15.0, PAD_HALF)
    else:
        rect(scene.top, "Metal4", 5.0 - side / 2, -side / 2, 5.0 + side / 2, side / 2)
    return scene.write(path)


def test_tap_running_on_metal4_fails(tmp_path, capsys):
    print("shields: a shielded tap that also runs 10 um on Metal4")
    code, output, report = run(capsys, detour(tmp_path / "metal4.gds", None))
    assert code == 1, output
    assert "may hold only via pads, the worst on Metal4" in report["taps"][0]["reason"]
    assert report["taps"][0]["stray_um2"] > 2.0


def test_metal4_strip_passes_as_a_device_metal(tmp_path, capsys):
    print("shields: the same Metal4 strip with Metal4 named as a device metal")
    code, output, report = run(capsys, detour(tmp_path / "metal4.gds", None), "--devices", "m1,m4")
    assert code == 0, output


def test_pad_at_the_stack_pad_size_passes(tmp_path, capsys):
    print("shields: a Metal4 pad of the 0.39 um stack pad on the tap")
    code, output, report = run(capsys, detour(tmp_path / "pad.gds", 0.39))
    assert code == 0, output


def test_pad_two_grid_steps_over_the_stack_pad_fails(tmp_path, capsys):
    print("shields: a Metal4 pad of 0.40 um, two grid steps over the stack pad")
    code, output, report = run(capsys, detour(tmp_path / "pad.gds", 0.40))
    assert code == 1, output
    assert report["taps"][0]["stray_um2"] == pytest.approx(0.16, abs=1e-6)


def test_metal1_stub_fails_without_metal1_as_a_device_metal(tmp_path, capsys):
    print("shields: the Metal1 stub of a tap with only TopMetal1 named as a device metal")
    code, output, report = run(capsys, one_tap(tmp_path / "stub.gds"), "--devices", "tm1")
    assert code == 1, output
    assert "the worst on Metal1" in report["taps"][0]["reason"]


def test_unknown_device_metal_cannot_run(tmp_path, capsys):
    print("shields: device metal m9")
    code, output, report = run(capsys, one_tap(tmp_path / "shielded.gds"), "--devices", "m9")
    assert code == 2, output


def test_device_metal_on_the_route_cannot_run(tmp_path, capsys):
    print("shields: the route metal named as a device metal")
    code, output, report = run(capsys, one_tap(tmp_path / "shielded.gds"), "--devices", "m1,m3")
    assert code == 2, output


def test_worse_stray_comes_first_in_both_orders(tmp_path, capsys):
    for first, second in ((0.40, None), (None, 0.40)):
        print(f"shields: Metal4 detours of {first} and {second} on two taps")
        scene = Scene()
        for name, y, side in (("TAP1", 0.0, first), ("TAP2", PITCH, second)):
            scene.tap(name, y)
            via(scene.top, "Metal3", "Metal4", 5.0, y)
            if side is None:
                rect(scene.top, "Metal4", 5.0 - PAD_HALF, y - PAD_HALF, 15.0, y + PAD_HALF)
            else:
                rect(scene.top, "Metal4", 5.0 - side / 2, y - side / 2, 5.0 + side / 2, y + side / 2)
        code, output, report = run(capsys, scene.write(tmp_path / "two.gds"), expect=2)
        assert code == 1, output
        worse = "TAP1" if first is None else "TAP2"
        assert report["taps"][0]["net"] == worse
        assert report["taps"][0]["stray_um2"] > report["taps"][1]["stray_um2"]
