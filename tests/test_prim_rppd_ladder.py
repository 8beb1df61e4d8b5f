"""rppd-ladder primitive and its bench"""

import re
import statistics
import subprocess
import sys

import klayout.db as db
import pytest

from annulus import tech
from annulus.cli import main
from annulus.layout import ParameterError, new_layout
from annulus.prims import rppd, rppd_ladder
from annulus.route import STACK_PAD
from annulus.spice import RunFailed, bench, figures_of, header, run
from geometry import labels as labels_of, shapes

FIGURES = ("tap_error_seg", "mid_error_seg")
GRID = round(tech.GRID / tech.DBU)


def nm(value):
    return round(value / tech.DBU)


def draw(**kwargs):
    layout = new_layout()
    return layout, rppd_ladder.rppd_ladder(layout, **kwargs)






# Layout


@pytest.mark.parametrize("taps", [2, 32])
def test_ports_and_labels_in_the_top_cell(taps):
    print(f"rppd-ladder: ports and labels of a {taps}-segment ladder")
    layout, drawn = draw(taps=taps)
    joints = ["VRN"] + [f"TAP{index}" for index in range(1, taps)] + ["VRP"]
    assert [port.name for port in drawn.ports] == joints + ["VSS"]

    # Run the joints upwards from VRN, each ending at the same right edge on Metal3
    heights = [drawn.port(name).box.center().y for name in joints]
    assert heights == sorted(heights)
    edge = round(drawn.cell.dbbox().right - rppd_ladder.MARGIN, 3)
    assert {round(drawn.port(name).box.right, 3) for name in joints} == {edge}
    labels = labels_of(drawn.cell, "Metal3.text")
    assert sorted(labels) == sorted(joints)
    for name in joints:
        port = drawn.port(name)
        assert port.layer == "Metal3"
        assert port.box.contains(labels[name])
    vss = labels_of(drawn.cell, "Metal1.text")
    assert list(vss) == ["VSS"]
    x, y = nm(vss["VSS"].x), nm(vss["VSS"].y)
    probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    assert not shapes(drawn.cell, "Metal1").interacting(probe).is_empty()
    assert drawn.port("VSS").box.contains(vss["VSS"])


@pytest.mark.parametrize("taps, shield", [(4, "m2"), (3, "m3"), (3, "m4")])
def test_every_route_is_covered_by_its_shield(taps, shield):
    print(f"rppd-ladder: {taps} segments, routes over a {shield} shield")
    layout, drawn = draw(taps=taps, shield=shield, w=4.0)
    route_metal = tech.METALS[f"m{int(shield[1]) + 1}"][0]
    shield_metal = tech.METALS[shield][0]
    routes = shapes(drawn.cell, route_metal)
    metal = shapes(drawn.cell, shield_metal)

    # Tell the drop pads, alone in their holes, from the shields
    pads = metal.with_area(0, nm(STACK_PAD) ** 2 + 1, False)
    shields = metal - pads
    assert pads.count() == taps + 1
    assert shields.count() == taps + 1

    # Tie every shield down to the ring through the via layer below it
    cuts = shapes(drawn.cell, f"Via{int(shield[1]) - 1}")
    assert shields.not_interacting(cuts).is_empty()
    excused = pads.sized(nm(tech.RULES["Mn.b"]) + GRID)
    assert (routes - shields - excused).is_empty()
    assert shields.space_check(nm(tech.RULES["Mn.b"])).is_empty()


def test_short_segments_merge_neighbouring_shields():
    print("rppd-ladder: 0.5 um segments bring VRN and TAP1, and TAP2 and VRP, closer than Mn.e")
    layout, drawn = draw(taps=3, w=3.19)
    metal = shapes(drawn.cell, "Metal2")
    shields = metal.with_area(nm(STACK_PAD) ** 2 + 1, None, False)
    assert shields.count() == 2
    assert (metal - shields).count() == 4
    assert shields.space_check(nm(rppd_ladder.WIDE_SPACE)).is_empty()
    routes = shapes(drawn.cell, "Metal3")
    assert routes.count() == 4
    for shield in shields.each():
        assert routes.interacting(db.Region(shield)).count() == 2


def test_dummies_and_substrate():
    print("rppd-ladder: two dummies beyond the segments, all inside one ptap ring")
    layout, drawn = draw(taps=4)
    bodies = shapes(drawn.cell, "PolyRes")
    assert bodies.count() == 4 + 2
    ring = shapes(drawn.cell, "Activ")
    assert ring.count() == 1
    assert (bodies - db.Region(ring.bbox())).is_empty()

    # Tie both heads of each dummy into the ring's Metal1
    metal = shapes(drawn.cell, "Metal1")
    ground = metal.interacting(shapes(drawn.cell, "Cont").interacting(ring))
    heads = shapes(drawn.cell, "Metal1.pin")
    assert heads.interacting(ground).count() == 4


# Netlist


def test_netlist_has_one_rppd_per_segment():
    print("rppd-ladder: netlist of 32 segments")
    w, l = rppd_ladder.WIDTH, rppd_ladder.segment_length(rppd_ladder.WIDTH)
    text = rppd_ladder.netlist("rppdladder", 32, w, l)
    ports = re.search(r"^\.subckt (.*?)^X", text, re.MULTILINE | re.DOTALL).group(1).replace("\n+", " ").split()
    assert ports == ["rppdladder", "VRN"] + [f"TAP{k}" for k in range(1, 32)] + ["VRP", "VSS"]
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 32
    assert devices[0] == "XR1 VRN TAP1 VSS rppd w=16u l=3.58u b=0"
    assert devices[-1] == "XR32 TAP31 VRP VSS rppd w=16u l=3.58u b=0"
    assert not re.search(r"\bm\s*=", text)
    assert text.rstrip().endswith(".ends")


def test_default_segment_is_the_flash5_segment():
    print("rppd-ladder: 62.5 ohm segment at the default width")
    l = rppd_ladder.segment_length(rppd_ladder.WIDTH)
    assert rppd.resistance(rppd_ladder.WIDTH, l) == pytest.approx(62.5, abs=0.1)
    assert 32 * rppd.resistance(rppd_ladder.WIDTH, l) == pytest.approx(2000, rel=0.002)


# Refusals


@pytest.mark.parametrize("kwargs", [
    {"taps": 2},
    {"shield": "m4"},
    {"taps": 2, "w": 3.19},
    {"taps": 2, "w": 0.5, "l": 0.5},
])
def test_accepts_just_inside(kwargs):
    print(f"rppd-ladder: {kwargs} accepted")
    layout, drawn = draw(**kwargs)
    assert drawn.port("VRP")


@pytest.mark.parametrize("kwargs, words", [
    ({"taps": 1}, "taps = 1 is under 2"),
    ({"taps": 2.0}, "taps = 2.0 is not an integer"),
    ({"taps": True}, "not an integer"),
    ({"taps": "32"}, "not an integer"),
    ({"shield": "nokit"}, "shield = 'nokit' is not one of"),
    ({"shield": "m5"}, "no metal above it"),
    ({"shield": "m1"}, "heads"),
    ({"w": 3.185}, "needs l = 0.495 um"),
    ({"w": 1.115}, "heads alone take"),
    ({"w": 0.495, "l": 1.0}, "rppd w = 0.495"),
    ({"w": 2.0, "l": 0.495}, "rppd l = 0.495"),
])
def test_refuses_just_past(kwargs, words):
    print(f"rppd-ladder: {kwargs} refused")
    layout = new_layout()
    with pytest.raises(ParameterError, match=re.escape(words)):
        rppd_ladder.rppd_ladder(layout, **kwargs)
    assert layout.cells() == 0


# Command line


def test_cli_writes_layout_and_netlist(tmp_path, capsys):
    print("cli: rppd-ladder --taps 4 --shield m3 --w 4")
    output = tmp_path / "ladder.gds"
    status = main(["prim", "rppd-ladder", "--taps", "4", "--shield", "m3", "--w", "4", "-o", str(output)])
    assert status == 0, capsys.readouterr().err
    layout = db.Layout()
    layout.read(str(output))
    assert layout.top_cell().name == "ladder"
    netlist = output.with_suffix(".spice").read_text()
    assert netlist.count(" rppd w=4u l=0.695u b=0") == 4


@pytest.mark.parametrize("argv, words", [
    (["--taps", "1"], "taps = 1 is under 2"),
    (["--taps", "two"], "invalid int value"),
    (["--shield", "m5"], "no metal above it"),
    (["--shield", "nokit"], "shield = 'nokit'"),
    (["--w", "3.185"], "needs l = 0.495 um"),
    (["--l", "0.495"], "rppd l = 0.495"),
])
def test_cli_bad_arguments_fail_in_one_line(argv, words, tmp_path, capsys):
    print(f"cli: rppd-ladder {' '.join(argv)} refused")
    output = tmp_path / "ladder.gds"
    status = main(["prim", "rppd-ladder", *argv, "-o", str(output)])
    error = capsys.readouterr().err
    assert status == 2
    assert words in error
    assert error.count("\n") == 1 and error.startswith("annulus: error:")
    assert not output.exists()


def test_cli_script_exits_non_zero():
    print("cli: python -m annulus.cli rppd-ladder --taps 1")
    result = subprocess.run([sys.executable, "-m", "annulus.cli", "prim", "rppd-ladder", "--taps", "1"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "taps = 1 is under 2" in result.stderr


# Bench


def stand_in(folder, scales):
    """Ideal 32-segment ladder whose segments are 1 kOhm times the given scales, keyed from 1."""
    nets = rppd_ladder.names(32)
    lines = [".subckt rppdladder " + " ".join(nets) + " VSS"]
    for index in range(32):
        lines.append(f"R{index + 1} {nets[index]} {nets[index + 1]} {1000 * scales.get(index + 1, 1.0)}")
    path = folder / "rppdladder.spice"
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def expected(scales):
    segments = [scales.get(index, 1.0) for index in range(1, 33)]
    total = sum(segments)
    errors = [32 * sum(segments[:k]) / total - k for k in range(1, 32)]
    return max(abs(error) for error in errors), errors[15]


@pytest.mark.parametrize("scales", [{5: 1.02, 28: 0.99}, {5: 0.99, 28: 1.02}], ids=["high_low", "low_high"])
def test_bench_takes_the_largest_tap_error_in_both_orders(tmp_path, scales):
    print(f"bench: rppd_ladder on an ideal ladder with segments scaled {scales}")
    netlist = stand_in(tmp_path, scales)
    figures = figures_of(bench(tmp_path, "order", "rppd_ladder.sp", netlists=[netlist]), FIGURES)
    largest, middle = expected(scales)
    print(f"bench: largest {figures['tap_error_seg']:.5f}, expected {largest:.5f} segment")
    assert figures["tap_error_seg"] == pytest.approx(largest, abs=1e-6)
    assert figures["mid_error_seg"] == pytest.approx(middle, abs=1e-6)
    assert figures["tap_error_seg"] >= 0.005


def test_bench_fails_without_a_netlist(tmp_path):
    print("bench: rppd_ladder with no netlist for rppdladder")
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "missing", "rppd_ladder.sp", netlists=[tmp_path / "nokit.spice"]), FIGURES)


def test_bench_fails_on_a_garbled_netlist(tmp_path):
    print("bench: rppd_ladder with a ladder of one port too few")
    netlist = stand_in(tmp_path, {})
    netlist.write_text(netlist.read_text().replace(" VSS\n", "\n", 1))
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "garbled", "rppd_ladder.sp", netlists=[netlist]), FIGURES)


def test_middle_tap_sigma_matches_the_kit_formula(tmp_path):
    """Forty ladders in one run under the kit's resistor mismatch, each instance its own sample."""
    count, taps = 40, 32
    w = rppd_ladder.WIDTH
    l = rppd_ladder.segment_length(w)
    path = tmp_path / "rppdladder.spice"
    path.write_text(rppd_ladder.netlist("rppdladder", taps, w, l))
    print(f"mismatch: middle tap of {count} ladders of w = {w:g} um, l = {l:g} um in one run")

    lines = ["rppdladder middle tap under mismatch"] + header("tt", 27, [path], mismatch=["res"])
    lines += ["Vrn vrn 0 1.2", "Vrp vrp 0 1.6"]
    for sample in range(count):
        lines.append(f"X{sample} vrn " + " ".join(f"t{sample}_{k}" for k in range(1, taps)) + " vrp 0 rppdladder")
    lines += [".control", "op", f"let segment = 0.4 / {taps}"]
    for sample in range(count):
        lines += [f"let mid{sample} = (v(t{sample}_16) - v(vrn)) / segment - 16", f"print mid{sample}"]
    lines += [".endc", ".end"]
    figures = figures_of(run(tmp_path, "sigma", lines, seed=7), [f"mid{sample}" for sample in range(count)])

    simulated = statistics.stdev(figures[f"mid{sample}"] for sample in range(count))
    hand = rppd_ladder.tap_sigma(16, taps, w, l)
    print(f"mismatch: simulated sigma {simulated:.5f}, hand {hand:.5f} segment")
    assert 0.7 * hand < simulated < 1.4 * hand
