"""Decision bench: polarity pick, scoring, brackets, common mode and currents against hand values"""

import pytest

from annulus.prims import rppd
from annulus.spice import RunFailed, bench, figures_of, netlist

FIGURES = ("tdec_ps", "tdec_up_ps", "tdec_down_ps", "vcm_latch_v", "threshold_mv", "islice_vdda_ua", "islice_vdd_ua",
           "islice_ua")
PERIOD_PS = 2000


@pytest.fixture(scope="module")
def slice_netlist(tmp_path_factory):
    return netlist(tmp_path_factory.mktemp("netlist"), "flash5_slice")


def overdrive(up_mv, down_mv):
    def edit(lines):
        return [f".param overdrive_up={up_mv}m overdrive_down={down_mv}m" if line.startswith(".param overdrive_up")
                else line for line in lines]
    return edit


def decide(tmp_path, slice_netlist, name, edit=None):
    return bench(tmp_path, name, "decision.sp", netlists=[slice_netlist], edit=edit)


@pytest.mark.parametrize("up_mv, down_mv, slower", [(0.05, 30, "up"), (30, 1, "down")])
def test_worse_polarity_is_taken_in_both_orders(tmp_path, slice_netlist, up_mv, down_mv, slower):
    print(f"decision: overdrive {up_mv} mV up and {down_mv} mV down, the {slower} decision is slower")
    figures = figures_of(decide(tmp_path, slice_netlist, f"order_{slower}", overdrive(up_mv, down_mv)), FIGURES)
    print(f"decision: up {figures['tdec_up_ps']:.0f} ps, down {figures['tdec_down_ps']:.0f} ps")
    faster = "down" if slower == "up" else "up"
    assert figures[f"tdec_{slower}_ps"] > figures[f"tdec_{faster}_ps"]
    assert figures["tdec_ps"] == figures[f"tdec_{slower}_ps"]


def test_wrong_decision_costs_a_full_period(tmp_path, slice_netlist):
    print("decision: the up step lands 5 mV below the threshold, so the slice decides low")
    figures = figures_of(decide(tmp_path, slice_netlist, "wrong", overdrive(-5, 1)), FIGURES)
    assert figures["tdec_up_ps"] == PERIOD_PS
    assert figures["tdec_down_ps"] < PERIOD_PS
    assert figures["tdec_ps"] == PERIOD_PS


def spread_taps(millivolts):
    half = millivolts * 1e-3 / 2

    def edit(lines):
        taps = {"Vtp ": f"Vtp vtp 0 {{1.5175 + {half}}}", "Vtn ": f"Vtn vtn 0 {{1.1425 - {half}}}"}
        return [taps.get(line[:4], line) for line in lines]
    return edit


def test_threshold_past_the_bracket_fails(tmp_path, slice_netlist):
    print("decision: threshold moved by 51 mV, past the +-50 mV bracket")
    code, figures, log = decide(tmp_path, slice_netlist, "outside", spread_taps(51))
    assert code != 0
    assert "threshold outside the +-50 mV bracket" in log
    assert "tdec_ps" not in figures


def test_threshold_just_inside_the_bracket_is_found(tmp_path, slice_netlist):
    print("decision: threshold moved by 49 mV, inside the bracket")
    figures = figures_of(decide(tmp_path, slice_netlist, "inside", spread_taps(49)), FIGURES)
    assert figures["threshold_mv"] == pytest.approx(375 + 49, abs=1.0)


def test_missing_netlist_fails(tmp_path):
    print("decision: no netlist for flash5_slice")
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "missing", "decision.sp", netlists=[tmp_path / "nokit_slice.spice"]), FIGURES)


def test_common_mode_and_currents_match_hand_values(tmp_path, slice_netlist):
    print("decision: latch input common mode and slice currents at tt, 27 C against hand values")
    figures = figures_of(decide(tmp_path, slice_netlist, "nominal"), FIGURES)

    # Take the second-stage tail as a copy of the 30 uA reference, split over two loads R3 and R4
    load = rppd.resistance(0.5, 6.5)
    common_mode = 1.2 - 30e-6 / 2 * load
    print(f"decision: vcm_latch_v {figures['vcm_latch_v']:.3f} V, hand {common_mode:.3f} V")
    assert figures["vcm_latch_v"] == pytest.approx(common_mode, abs=0.03)

    # Add two tails of 30 uA, two follower sinks of a quarter of that and 32 trim units of 0.4 uA
    analog = 2 * 30 + 2 * 30 / 4 + 32 * 0.4
    print(f"decision: islice_vdda_ua {figures['islice_vdda_ua']:.1f} uA, hand {analog:.1f} uA")
    assert figures["islice_vdda_ua"] == pytest.approx(analog, rel=0.15)

    # Take the slice current as the sum of its two supplies, without the clock leaf's
    print(f"decision: islice_ua {figures['islice_ua']:.1f} uA, VDDA {figures['islice_vdda_ua']:.1f} uA "
          f"and VDD {figures['islice_vdd_ua']:.1f} uA")
    assert figures["islice_ua"] == pytest.approx(figures["islice_vdda_ua"] + figures["islice_vdd_ua"], abs=0.01)
    assert figures["tdec_ps"] < PERIOD_PS


# Base and collector of each npn13G2 as the decision bench reads them, in the bench's order
JUNCTIONS = {"q1": ("vinp", "x1.outn"), "q4": ("vtn", "x1.outn"), "q3": ("vinn", "x1.outp"),
             "q2": ("vtp", "x1.outp"), "q5": ("x1.outp", "vdda_slice"), "q6": ("x1.outn", "vdda_slice")}


def each_junction(tap_shift_mv=0):
    # Move both taps alike, which leaves the threshold but shifts each pair's current between input and tap
    shift = tap_shift_mv * 1e-3

    def edit(lines):
        taps = {"Vtp ": f"Vtp vtp 0 {1.5175 + shift}", "Vtn ": f"Vtn vtn 0 {1.1425 + shift}"}
        lines = [taps.get(line[:4], line) for line in lines]
        extra = [f"let forward_{name} = vecmax(v({base}) - v({collector}))" for name, (base, collector) in JUNCTIONS.items()]
        extra.append("print " + " ".join(f"forward_{name}" for name in JUNCTIONS))
        index = max(i for i, line in enumerate(lines) if line.strip() == ".endc")
        return lines[:index] + extra + lines[index:]
    return edit


@pytest.mark.parametrize("tap_shift_mv, device", [(-120, "q3"), (0, "q2")])
def test_largest_forward_bias_is_taken_in_both_orders(tmp_path, slice_netlist, tap_shift_mv, device):
    print(f"decision: taps moved by {tap_shift_mv} mV, {device} carries the largest forward bias")
    names = ("vbc_max_v",) + tuple(f"forward_{name}" for name in JUNCTIONS)
    figures = figures_of(decide(tmp_path, slice_netlist, f"forward_{device}", each_junction(tap_shift_mv)), names)
    readings = {name: figures[f"forward_{name}"] for name in JUNCTIONS}
    print("decision: " + ", ".join(f"{name} {value:.3f} V" for name, value in readings.items()))
    assert max(readings, key=readings.get) == device
    assert figures["vbc_max_v"] == pytest.approx(readings[device], abs=1e-6)


def test_forward_bias_matches_operating_points(tmp_path, slice_netlist):
    # Hold the input at each end of the step and take the largest base over collector of the six devices
    print("decision: vbc_max_v against operating points at -400 mV and +400 mV at tt, 27 C")

    # Slow the input steps to 1 ns, since a 10 ps step couples a spike of about 23 mV onto OUTP
    def slow(lines):
        return [line.replace(" 4.49n -0.4 ", " 3.5n -0.4 ").replace(" 8.49n 0.4 ", " 7.5n 0.4 ")
                if line.startswith("alter vdiff pwl") else line for line in lines]
    figures = figures_of(decide(tmp_path, slice_netlist, "forward", slow), FIGURES + ("vbc_max_v",))

    def edit(lines):
        index = next(i for i, line in enumerate(lines) if line.strip() == ".control")
        end = max(i for i, line in enumerate(lines) if line.strip() == ".endc")
        control = [".control", "let forward_op = -1"]
        for level in ("-0.4", "0.4"):
            control += [f"alter vdiff dc = {level}", "op"]
            for base, collector in JUNCTIONS.values():
                control += [f"if v({base}) - v({collector}) > forward_op",
                            f"  let forward_op = v({base}) - v({collector})", "end"]
        control.append("print forward_op")
        return lines[:index] + control + lines[end:]
    point = figures_of(decide(tmp_path, slice_netlist, "forward_op", edit), ("forward_op",))
    print(f"decision: vbc_max_v {figures['vbc_max_v']:.4f} V, operating points {point['forward_op']:.4f} V")
    assert figures["vbc_max_v"] == pytest.approx(point["forward_op"], abs=0.01)
