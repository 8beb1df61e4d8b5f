"""Latch offset bench: a series voltage read back, the bracket and the memory of the last decision"""

import re

import pytest

from annulus.spice import RunFailed, bench, figures_of, netlist

FIGURES = ("offset_mv",)
BRACKET_MV = 120


@pytest.fixture(scope="module")
def latch_netlist(tmp_path_factory):
    return netlist(tmp_path_factory.mktemp("netlist"), "flash5_latch")


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, latch_netlist):
    print("latch_offset: nominal latch at tt, 27 C")
    result = bench(tmp_path_factory.mktemp("nominal"), "nominal", "latch_offset.sp", netlists=[latch_netlist])
    figures = figures_of(result, FIGURES)
    print(f"latch_offset: nominal {figures['offset_mv']:.4f} mV")
    return figures["offset_mv"]


def edited(series_mv=None, **parameters):
    """Put a fixed voltage in series with INP, so that the latch sees INP higher by it, and set deck parameters."""

    def edit(lines):
        result = []
        for line in lines:
            if series_mv is not None and line.startswith("Einp "):
                result += ["Einp inp_source cm diff 0 0.5", f"Vseries inp inp_source {series_mv}m"]
                continue
            if line.startswith(".param bracket="):
                for name, value in parameters.items():
                    line = re.sub(rf"\b{name}=\S+", f"{name}={value}", line)
            result.append(line)
        return result
    return edit


@pytest.mark.parametrize("millivolts", [2.0, -2.0])
def test_series_voltage_moves_the_offset_by_itself(tmp_path, latch_netlist, nominal, millivolts):
    print(f"latch_offset: {millivolts:+.1f} mV in series with INP, read against the nominal run")
    result = bench(tmp_path, "series", "latch_offset.sp", netlists=[latch_netlist], edit=edited(millivolts))
    shifted = figures_of(result, FIGURES)["offset_mv"]
    print(f"latch_offset: {nominal:.4f} mV, then {shifted:.4f} mV")

    # The latch sees INP higher by the series voltage, so INP - INN must be lower by as much to turn it
    assert shifted - nominal == pytest.approx(-millivolts, abs=0.1)


@pytest.mark.parametrize("millivolts", [BRACKET_MV + 1, -BRACKET_MV - 1])
def test_offset_past_the_bracket_fails(tmp_path, latch_netlist, millivolts):
    print(f"latch_offset: {millivolts} mV in series with INP, past the +-{BRACKET_MV} mV bracket")
    code, figures, log = bench(tmp_path, "outside", "latch_offset.sp", netlists=[latch_netlist],
                               edit=edited(millivolts))
    assert code != 0
    assert "offset outside the search bracket" in log
    assert "offset_mv" not in figures


@pytest.mark.parametrize("millivolts", [BRACKET_MV - 1, -BRACKET_MV + 1])
def test_offset_just_inside_the_bracket_is_read(tmp_path, latch_netlist, millivolts):
    print(f"latch_offset: {millivolts} mV in series with INP, just inside the bracket")
    result = bench(tmp_path, "inside", "latch_offset.sp", netlists=[latch_netlist], edit=edited(millivolts))
    reading = figures_of(result, FIGURES)["offset_mv"]
    print(f"latch_offset: read {reading:.3f} mV")
    assert reading == pytest.approx(-millivolts, abs=0.1)


def test_bracket_too_small_fails(tmp_path, latch_netlist):
    print("latch_offset: +-1 mV bracket around an offset of -2 mV")
    code, figures, log = bench(tmp_path, "small", "latch_offset.sp", netlists=[latch_netlist],
                               edit=edited(2.0, bracket="1m"))
    assert code != 0
    assert "offset outside the search bracket" in log
    assert "offset_mv" not in figures


def test_memory_of_the_last_decision_is_small(tmp_path, latch_netlist, nominal):
    print("latch_offset: judged edge after a high decision instead of a low one")
    result = bench(tmp_path, "after_high", "latch_offset.sp", netlists=[latch_netlist], edit=edited(previous=1))
    after_high = figures_of(result, FIGURES)["offset_mv"]
    print(f"latch_offset: {nominal:.4f} mV after a low decision, {after_high:.4f} mV after a high one")

    # A latch that favours its last decision turns at a lower input after a high one
    assert after_high <= nominal
    assert nominal - after_high < 0.1


def test_missing_netlist_fails(tmp_path):
    print("latch_offset: no netlist for flash5_latch")
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "missing", "latch_offset.sp", netlists=[tmp_path / "nokit_latch.spice"]), FIGURES)


def test_garbled_netlist_fails(tmp_path, latch_netlist):
    print("latch_offset: netlist cut off in the middle")
    garbled = tmp_path / "garbled.spice"
    text = latch_netlist.read_text()
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "garbled", "latch_offset.sp", netlists=[garbled]), FIGURES)
