"""Largest sg13_lv terminal voltage: picks, refusals and the slice in power-down"""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "lv_voltage"


def load():
    spec = importlib.util.spec_from_file_location("lv_voltage", ROOT / "benches" / "lv_voltage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(folder, points, capsys):
    status = load().main(["--folder", str(folder), "--points", points])
    out = capsys.readouterr().out
    found = re.search(r"^lv_vmax_v = (\S+)$", out, re.M)
    return status, float(found.group(1)) if found else None, out


@pytest.mark.parametrize("points, expected, device", [
    ("point_a.raw", 1.2, "gs of x1.xm2"),
    ("point_b.raw", 1.4, "ds of x1.x1.xm1"),
    ("point_*.raw", 1.4, "ds of x1.x1.xm1"),
])
def test_worst_pair_in_either_order(points, expected, device, capsys):
    # The pmos comes first in the netlist and wins in point_a, the nested nmos comes last and wins in point_b
    print(f"lv_voltage: {points} gives {expected} V")
    status, value, out = run(CASE, points, capsys)
    assert status == 0
    assert value == pytest.approx(expected)
    assert device in out


def test_missing_operating_point_fails(capsys):
    print("lv_voltage: no raw file")
    status, value, _ = run(CASE, "nokit_*.raw", capsys)
    assert status == 2 and value is None


@pytest.mark.parametrize("damage", ["value", "nan", "node", "deck", "netlist"])
def test_garbled_input_fails(tmp_path, damage, capsys):
    print(f"lv_voltage: garbled {damage}")
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path / path.name)
    if damage in ("value", "nan"):
        raw = tmp_path / "point_a.raw"
        raw.write_text(raw.read_text().replace("\t0.5\n", "\tnan?\n" if damage == "value" else "\tnan\n"))
    elif damage == "node":
        raw = tmp_path / "point_a.raw"
        raw.write_text(raw.read_text().replace("v(x1.mid)", "v(x1.other)"))
    elif damage == "deck":
        deck = tmp_path / "run.sp"
        deck.write_text(deck.read_text().replace("X1 in out vdd 0 outer", "X2 in out vdd 0 outer"))
    else:
        cells = tmp_path / "cells.spice"
        cells.write_text(cells.read_text().replace("X1 MID OUT VSS inner", "X1 MID OUT inner"))
    status, value, _ = run(tmp_path, "point_a.raw", capsys)
    assert status == 2 and value is None


def test_slice_in_power_down_holds_vdd_at_ff_125(tmp_path):
    # Hand value: with the emitter nodes held down, the largest pair is a latch device across VDD, 1.32 V at ff
    print("lv_voltage: slice_powerdown on the schematic at ff, 125 C against VDD")
    result = subprocess.run(["signoff", "sim", "signoff/flash5.toml", "slice_powerdown", "--schematic", "--corner", "ff",
                             "--at", "temp=125", "-j", "1", "--out", str(tmp_path / "sim")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout[-400:])
    found = re.search(r"lv_vmax_v=([-0-9.e+]+)", result.stdout)
    assert result.returncode == 0 and found
    assert float(found.group(1)) == pytest.approx(1.32, abs=0.002)
