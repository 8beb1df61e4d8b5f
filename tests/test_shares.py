"""Offset shares script: its statistics and its refusals"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("shares", ROOT / "benches" / "shares.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sigma_matches_a_hand_value():
    print("shares: sigma of 1, 2, 3, 4 is sqrt(5/3)")
    assert load().sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx((5 / 3) ** 0.5)


@pytest.mark.parametrize("readings", [[], [2.0], [1.0, float("nan")], [1.0, "2"]])
def test_sigma_refuses_too_few_or_garbled_readings(readings):
    print(f"shares: sigma of {readings} refused")
    with pytest.raises(ValueError):
        load().sigma(readings)


def test_root_sum_square_in_both_orders():
    print("shares: 3 and 4 add to 5 in either order")
    shares = load()
    assert shares.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert shares.root_sum_square([4.0, 3.0]) == pytest.approx(5.0)


def test_missing_netlist_fails(tmp_path, capsys):
    print("shares: no netlist")
    status = load().main(["--netlist", str(tmp_path / "nokit_slice.spice"), "--report", str(tmp_path / "r.json")])
    assert status == 2
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "r.json").exists()


def test_garbled_netlist_fails(tmp_path, capsys):
    print("shares: netlist that ngspice cannot read")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt flash5_slice A B\nXQ1 A B\n")
    status = load().main(["--netlist", str(garbled), "--samples", "2", "--report", str(tmp_path / "r.json")])
    assert status == 1
    assert not (tmp_path / "r.json").exists()
