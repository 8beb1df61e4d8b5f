"""Trim code drift script: its statistics, its pick of the worst temperature and its refusals"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("code_drift", ROOT / "benches" / "code_drift.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def samples(held_125, held_minus_40):
    return [{"searched_mv": {"125": 0.1 * index, "-40": -0.1 * index},
             "held_mv": {"125": value_125, "-40": value_minus_40}}
            for index, (value_125, value_minus_40) in enumerate(zip(held_125, held_minus_40))]


def test_summary_matches_hand_values():
    print("code_drift: held residuals 1, 2, 3, 4 mV have a sigma of sqrt(5/3)")
    table = load().summary(samples([1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 1.0, 1.0]), [125.0, -40.0])
    assert table["125"]["held_sigma_mv"] == pytest.approx((5 / 3) ** 0.5)
    assert table["-40"]["held_sigma_mv"] == pytest.approx((1 / 3) ** 0.5)
    assert table["125"]["searched_sigma_mv"] == pytest.approx(0.1 * (5 / 3) ** 0.5)


@pytest.mark.parametrize("wide, narrow, expected", [("125", "-40", "125"), ("-40", "125", "-40")])
def test_worst_temperature_in_both_orders(wide, narrow, expected):
    print(f"code_drift: {wide} C spreads more than {narrow} C")
    table = {wide: {"held_sigma_mv": 2.9}, narrow: {"held_sigma_mv": 1.1}}
    assert load().worst(table) == expected


def test_worst_of_nothing_is_refused():
    print("code_drift: no temperature to compare")
    with pytest.raises(ValueError):
        load().worst({})


def test_held_code_that_misses_the_search_is_refused(tmp_path, monkeypatch):
    # Let the held code land 0.3 mV from the searched threshold at the search temperature, just past 0.2 mV
    print("code_drift: the held code lands 0.3 mV from its own search")
    module = load()

    def decide(folder, netlist, corner, temp, seed, code=None):
        return {"threshold_mv": 375.3 if code is not None else 375.0, "trim_code": 17.0}
    monkeypatch.setattr(module, "decide", decide)
    with pytest.raises(ValueError, match="not the searched one"):
        module.sample(tmp_path, tmp_path / "slice.spice", "tt", 27.0, [125.0], 1)


def test_held_code_just_inside_the_agreement_is_kept(tmp_path, monkeypatch):
    print("code_drift: the held code lands 0.1 mV from its own search")
    module = load()

    def decide(folder, netlist, corner, temp, seed, code=None):
        return {"threshold_mv": 376.1 if code is not None else 376.0, "trim_code": 17.0}
    monkeypatch.setattr(module, "decide", decide)
    result = module.sample(tmp_path, tmp_path / "slice.spice", "tt", 27.0, [125.0], 1)
    assert result["code"] == 17
    assert result["held_mv"]["125"] == pytest.approx(1.1)


def test_missing_netlist_fails(tmp_path, capsys):
    print("code_drift: no netlist")
    status = load().main(["--netlist", str(tmp_path / "nokit_slice.spice"), "--report", str(tmp_path / "r.json")])
    assert status == 2
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "r.json").exists()


def test_garbled_temperatures_fail(tmp_path, capsys):
    print("code_drift: temperatures that are not numbers")
    netlist = tmp_path / "slice.spice"
    netlist.write_text("* empty\n")
    status = load().main(["--netlist", str(netlist), "--temps", "hot,cold", "--report", str(tmp_path / "r.json")])
    assert status == 2
    assert "not numbers" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    print("code_drift: netlist that ngspice cannot read")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt flash5_slice A B\nXQ1 A B\n")
    status = load().main(["--netlist", str(garbled), "--samples", "2", "--jobs", "1", "--folder",
                          str(tmp_path / "runs"), "--report", str(tmp_path / "r.json")])
    assert status == 1
    assert not (tmp_path / "r.json").exists()
