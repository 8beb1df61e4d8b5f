"""Offset bench: searches, brackets and the untrimmed offset against 2 x VT x 0.1"""

import statistics

import pytest

from annulus.spice import RunFailed, bench, figures_of, netlist

FIGURES = ("offset_mv", "offset_raw_mv", "trim_code", "trim_step_mv")
BOLTZMANN_OVER_CHARGE = 8.617333e-5
SAMPLES = 20


@pytest.fixture(scope="module")
def slice_netlist(tmp_path_factory):
    return netlist(tmp_path_factory.mktemp("netlist"), "flash5_slice")


def shift_tap(millivolts):
    """Spread taps 31 and 1 apart by half the shift each, which moves the threshold by the shift at equal common mode."""
    half = millivolts * 1e-3 / 2

    def edit(lines):
        taps = {"Vtp ": f"Vtp vtp 0 {{1.5175 + {half}}}", "Vtn ": f"Vtn vtn 0 {{1.1425 - {half}}}"}
        return [taps.get(line[:4], line) for line in lines]
    return edit


def test_nominal_offset_is_small(tmp_path, slice_netlist):
    print("offset: nominal slice at tt, 27 C")
    figures = figures_of(bench(tmp_path, "nominal", "offset.sp", netlists=[slice_netlist]), FIGURES)
    print(f"offset: {figures}")
    assert abs(figures["offset_raw_mv"]) < 1.0
    assert abs(figures["offset_mv"]) <= figures["trim_step_mv"]
    assert 15 <= figures["trim_code"] <= 17


def test_threshold_shift_is_read_back(tmp_path, slice_netlist):
    print("offset: threshold moved by +20 mV, read back against the nominal run")
    nominal = figures_of(bench(tmp_path, "nominal", "offset.sp", netlists=[slice_netlist]), FIGURES)
    shifted = figures_of(bench(tmp_path, "shifted", "offset.sp", netlists=[slice_netlist], edit=shift_tap(20)), FIGURES)
    print(f"offset: raw {nominal['offset_raw_mv']:.3f} mV, then {shifted['offset_raw_mv']:.3f} mV")

    # The search resolves 0.1 mV, so the two raw readings differ by the shift within two steps
    assert shifted["offset_raw_mv"] - nominal["offset_raw_mv"] == pytest.approx(20, abs=0.2)

    # The trim search takes most of it out again
    assert abs(shifted["offset_mv"]) <= shifted["trim_step_mv"]
    assert shifted["trim_code"] < nominal["trim_code"] - 8


@pytest.mark.parametrize("millivolts", [51, -51])
def test_raw_offset_past_the_bracket_fails(tmp_path, slice_netlist, millivolts):
    print(f"offset: threshold moved by {millivolts} mV, past the +-50 mV bracket")
    code, figures, log = bench(tmp_path, "outside", "offset.sp", netlists=[slice_netlist], edit=shift_tap(millivolts))
    assert code != 0
    assert "raw offset outside the +-50 mV bracket" in log
    assert "offset_mv" not in figures


def test_raw_offset_just_inside_the_bracket_is_read(tmp_path, slice_netlist):
    print("offset: threshold moved by 49 mV, inside the raw bracket but beyond the trim range")
    code, figures, log = bench(tmp_path, "inside", "offset.sp", netlists=[slice_netlist], edit=shift_tap(49))

    # The raw search succeeds, and the trimmed search then fails on its own +-10 mV bracket
    assert code != 0
    assert "raw offset outside" not in log
    assert "trimmed offset outside the +-10 mV bracket" in log


def test_missing_netlist_fails(tmp_path):
    print("offset: no netlist for flash5_slice")
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "missing", "offset.sp", netlists=[tmp_path / "nokit_slice.spice"]), FIGURES)


def test_garbled_netlist_fails(tmp_path, slice_netlist):
    print("offset: netlist cut off in the middle")
    garbled = tmp_path / "garbled.spice"
    text = slice_netlist.read_text()
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "garbled", "offset.sp", netlists=[garbled]), FIGURES)


@pytest.mark.parametrize("temp", [27, 125])
def test_raw_offset_sigma_matches_the_input_devices(tmp_path, slice_netlist, temp):
    print(f"offset: {SAMPLES} mismatch samples at tt, {temp} C against 2 x VT x 0.1")
    readings = []
    for seed in range(1, SAMPLES + 1):
        result = bench(tmp_path, f"sample{seed}", "offset.sp", temp=temp, netlists=[slice_netlist],
                       mismatch=True, seed=seed)
        readings.append(figures_of(result, FIGURES)["offset_raw_mv"])
    measured = statistics.stdev(readings)
    hand = 2 * BOLTZMANN_OVER_CHARGE * (temp + 273.15) * 0.1 * 1e3
    print(f"offset: sigma {measured:.2f} mV over {SAMPLES} samples, hand {hand:.2f} mV")
    assert len(set(readings)) == SAMPLES, "the samples did not draw their own mismatch"
    assert measured == pytest.approx(hand, rel=0.2)


def test_forward_bias_after_the_trim_matches_an_operating_point(tmp_path, slice_netlist):
    # Read Q3 at -400 mV, where VINN is at the top of the range over OUTP, in one operating point at the trimmed code
    print("offset: vbc_max_v after the trim search against Q3 at -400 mV at tt, 27 C")
    figures = figures_of(bench(tmp_path, "nominal", "offset.sp", netlists=[slice_netlist]), FIGURES + ("vbc_max_v",))
    code = int(round(figures["trim_code"]))

    def edit(lines):
        index = next(i for i, line in enumerate(lines) if line.strip() == ".control")
        end = max(i for i, line in enumerate(lines) if line.strip() == ".endc")
        bits = [(code >> bit) & 1 for bit in range(5)]
        control = [".control"]
        # Drive the trim word at the 1.2 V of VDD at tt
        for bit, level in enumerate(bits):
            control += [f"alter vt{bit} dc = {level * 1.2}", f"alter vtb{bit} dc = {(1 - level) * 1.2}"]
        control += ["alter vdiff dc = -0.4", "op", "let forward_op = v(vinn) - v(x1.outp)", "print forward_op"]
        return lines[:index] + control + lines[end:]
    point = figures_of(bench(tmp_path, "forward_op", "offset.sp", netlists=[slice_netlist], edit=edit), ("forward_op",))
    print(f"offset: code {code}, vbc_max_v {figures['vbc_max_v']:.4f} V, operating point {point['forward_op']:.4f} V")
    assert figures["vbc_max_v"] == pytest.approx(point["forward_op"], abs=0.002)
