"""Decision bench: search by decisions, polarity pick, scoring, ranges, loads and currents against hand values"""

import re
from pathlib import Path

import pytest

from annulus.prims import rppd
from annulus.spice import RunFailed, bench, figures_of, netlist

FIGURES = ("tdec_ps", "tdec_up_ps", "tdec_down_ps", "threshold_mv", "trim_code", "vcm_latch_v", "islice_vdda_ua",
           "islice_vdd_ua", "ileaf_ua", "islice_ua", "clk_load_ff", "vbc_max_v")
PERIOD_PS = 2000
IDEAL_MV = 375.0
ROOT_BENCHES = Path(__file__).resolve().parent.parent / "benches"


@pytest.fixture(scope="module")
def slice_netlist(tmp_path_factory):
    return netlist(tmp_path_factory.mktemp("netlist"), "flash5_slice")


def parameters(**values):
    """Set .param entries of the deck's first parameter lines."""
    def edit(lines):
        edited = []
        for line in lines:
            if line.startswith(".param "):
                for name, value in values.items():
                    line = re.sub(rf"\b{name}=\S+", f"{name}={value}", line)
            edited.append(line)
        return edited
    return edit


def chain(*edits):
    def edit(lines):
        for each in edits:
            lines = each(lines)
        return lines
    return edit


def decide(tmp_path, slice_netlist, name, edit=None):
    return bench(tmp_path, name, "decision.sp", netlists=[slice_netlist], edit=edit)


@pytest.mark.parametrize("up_mv, down_mv, slower", [(0.05, 30, "up"), (30, 1, "down")])
def test_worse_polarity_is_taken_in_both_orders(tmp_path, slice_netlist, up_mv, down_mv, slower):
    print(f"decision: overdrive {up_mv} mV up and {down_mv} mV down, the {slower} decision is slower")
    edit = parameters(overdrive_up=f"{up_mv}m", overdrive_down=f"{down_mv}m")
    figures = figures_of(decide(tmp_path, slice_netlist, f"order_{slower}", edit), FIGURES)
    print(f"decision: up {figures['tdec_up_ps']:.0f} ps, down {figures['tdec_down_ps']:.0f} ps")
    faster = "down" if slower == "up" else "up"
    assert figures[f"tdec_{slower}_ps"] > figures[f"tdec_{faster}_ps"]
    assert figures["tdec_ps"] == figures[f"tdec_{slower}_ps"]


def test_wrong_decision_costs_a_full_period(tmp_path, slice_netlist):
    print("decision: the up step lands 5 mV below the threshold, so the slice decides low")
    edit = parameters(overdrive_up="-5m", overdrive_down="1m")
    figures = figures_of(decide(tmp_path, slice_netlist, "wrong", edit), FIGURES)
    assert figures["tdec_up_ps"] == PERIOD_PS
    assert figures["tdec_down_ps"] < PERIOD_PS
    assert figures["tdec_ps"] == PERIOD_PS


def spread_taps(millivolts):
    half = millivolts * 1e-3 / 2

    def edit(lines):
        taps = {"Vtp ": f"Vtp vtp 0 {{1.5175 + {half}}}", "Vtn ": f"Vtn vtn 0 {{1.1425 - {half}}}"}
        return [taps.get(line[:4], line) for line in lines]
    return edit


@pytest.mark.parametrize("millivolts", [52, -52])
def test_threshold_past_the_search_range_fails(tmp_path, slice_netlist, millivolts):
    print(f"decision: threshold moved by {millivolts} mV, past the +-51.2 mV search range")
    code, figures, log = decide(tmp_path, slice_netlist, "outside", chain(spread_taps(millivolts),
                                                                         parameters(trim_search=0)))
    assert code != 0
    assert "threshold outside the +-51.2 mV search range" in log
    assert "tdec_ps" not in figures


@pytest.mark.parametrize("millivolts", [50, -50])
def test_threshold_just_inside_the_search_range_is_found(tmp_path, slice_netlist, millivolts):
    print(f"decision: threshold moved by {millivolts} mV, inside the search range")
    edit = chain(spread_taps(millivolts), parameters(trim_search=0))
    figures = figures_of(decide(tmp_path, slice_netlist, "inside", edit), FIGURES)
    print(f"decision: threshold {figures['threshold_mv']:.2f} mV")
    assert figures["threshold_mv"] == pytest.approx(IDEAL_MV + millivolts, abs=1.0)
    assert figures["trim_code"] == 16


@pytest.mark.parametrize("millivolts, side", [(8, "below"), (-8, "above")])
def test_trim_search_takes_out_a_planted_offset(tmp_path, slice_netlist, millivolts, side):
    # Move the threshold with the taps, so that the search must steer the trim away from mid code to bring it back
    print(f"decision: threshold moved by {millivolts} mV, the trim code must land {side} mid code")
    figures = figures_of(decide(tmp_path, slice_netlist, f"trim_{side}", spread_taps(millivolts)), FIGURES)
    print(f"decision: trim code {figures['trim_code']:.0f}, threshold {figures['threshold_mv']:.2f} mV")
    if side == "below":
        assert figures["trim_code"] < 16
    else:
        assert figures["trim_code"] > 16

    # Keep the residual within one trim step of about 1.7 mV at tt, 27 C
    assert figures["threshold_mv"] == pytest.approx(IDEAL_MV, abs=1.7)


def test_search_bit_read_between_decisions_fails(tmp_path, slice_netlist):
    print("decision: the held decision reads 0.5, so no search bit settles")

    def edit(lines):
        return ["Bhigh high 0 V = 0.5" if line.startswith("Bhigh ") else line for line in lines]
    code, figures, log = decide(tmp_path, slice_netlist, "undecided", edit)
    assert code != 0
    assert "search bits were read between the decisions" in log
    assert "tdec_ps" not in figures


def test_missing_netlist_fails(tmp_path):
    print("decision: no netlist for flash5_slice")
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "missing", "decision.sp", netlists=[tmp_path / "nokit_slice.spice"]), FIGURES)


def test_garbled_netlist_fails(tmp_path, slice_netlist):
    print("decision: the slice netlist is cut off after its first half")
    lines = slice_netlist.read_text().splitlines()
    garbled = tmp_path / "garbled_slice.spice"
    garbled.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "garbled", "decision.sp", netlists=[garbled]), FIGURES)


def dc_crossing(lines):
    """Replace the control section: sweep the input at mid code with the clock held low, and print where LP - LN
    crosses zero and the gain to it."""
    lines = parameters(trim_search=0)(lines)
    lines = [line.replace("pulse(0 {vdd}", "pulse(0 0") if line.startswith("Vclk ") else line for line in lines]
    lines = [line for line in lines if not line.startswith("Bdiff ") and not line.startswith("+ + v(pup)")]
    index = next(i for i, line in enumerate(lines) if line.strip() == ".control")
    end = max(i for i, line in enumerate(lines) if line.strip() == ".endc")
    control = [".control", "dc vdiff 0.365 0.385 1e-4", "let difference = v(x1.lp) - v(x1.ln)",
               "let last = length(difference) - 1", "if difference[0] >= 0 or difference[last] <= 0",
               "  echo crossing outside the sweep", "  quit 1", "end",
               "let low = 0", "let high = last", "while high - low > 1", "  let middle = floor((low + high) / 2)",
               "  if difference[middle] > 0", "    let high = middle", "  else", "    let low = middle", "  end", "end",
               "let crossing = v(diff)[low] - difference[low] * (v(diff)[high] - v(diff)[low])"
               " / (difference[high] - difference[low])",
               "let crossing_mv = crossing * 1e3",
               "let front_gain = (difference[last] - difference[0]) / (v(diff)[last] - v(diff)[0])",
               "print crossing_mv front_gain", ".endc"]
    return lines[:index] + ["Vdiff diff 0 0.375"] + control + lines[end + 1:]


def test_threshold_by_decisions_matches_the_dc_crossing(tmp_path, slice_netlist):
    # Compare with a second simulation: the zero of the latch input difference with the clock held low
    print("decision: threshold by decisions against the DC crossing of LP - LN at tt, 27 C, mid code")
    figures = figures_of(decide(tmp_path, slice_netlist, "found", parameters(trim_search=0)), FIGURES)
    crossing = figures_of(decide(tmp_path, slice_netlist, "crossing", dc_crossing), ("crossing_mv",))
    print(f"decision: by decisions {figures['threshold_mv']:.2f} mV, DC crossing {crossing['crossing_mv']:.2f} mV")
    assert figures["threshold_mv"] == pytest.approx(crossing["crossing_mv"], abs=0.3)


def series_voltage(slice_netlist, folder, millivolts):
    """A copy of the slice netlist with a fixed voltage in series with the latch input INP."""
    text = slice_netlist.read_text()
    instance = "X1 LP LN CLK Q QB VDD VSS flash5_decision"
    assert instance in text, "the slice netlist has no latch instance on LP and LN"
    text = text.replace(instance, f"Vseries LPS LP {millivolts}m\nX1 LPS LN CLK Q QB VDD VSS flash5_decision")
    path = folder / "series_slice.spice"
    path.write_text(text)
    return path


def test_series_voltage_moves_the_threshold_by_itself_over_the_front_gain(tmp_path, slice_netlist):
    # A voltage that lifts the latch's INP makes the slice decide high sooner, so the threshold falls
    millivolts = 5.0
    print(f"decision: {millivolts} mV in series with the latch input INP at tt, 27 C, mid code")
    plain = figures_of(decide(tmp_path, slice_netlist, "plain", parameters(trim_search=0)), FIGURES)
    gain = figures_of(decide(tmp_path, slice_netlist, "gain", dc_crossing), ("front_gain",))["front_gain"]
    moved_netlist = series_voltage(slice_netlist, tmp_path, millivolts)
    moved = figures_of(bench(tmp_path, "moved", "decision.sp", netlists=[moved_netlist],
                             edit=parameters(trim_search=0)), FIGURES)
    shift = moved["threshold_mv"] - plain["threshold_mv"]
    expected = -millivolts / gain
    print(f"decision: front gain {gain:.3f}, threshold moved {shift:.3f} mV, expected {expected:.3f} mV")
    assert shift == pytest.approx(expected, rel=0.15)


def test_common_mode_and_currents_match_hand_values(tmp_path, slice_netlist):
    print("decision: latch input common mode and slice currents at tt, 27 C against hand values")
    figures = figures_of(decide(tmp_path, slice_netlist, "nominal"), FIGURES)

    # Take the second-stage tail as the 30 uA reference mirrored by 10.42 um over 4 um, split over R3 and R4
    load = rppd.resistance(0.5, 6.0)
    common_mode = 1.2 - 30e-6 * 10.42 / 4 / 2 * load
    print(f"decision: vcm_latch_v {figures['vcm_latch_v']:.3f} V, hand {common_mode:.3f} V")
    assert figures["vcm_latch_v"] == pytest.approx(common_mode, abs=0.03)

    # Add two tails of 30 uA, two follower sinks of three quarters of that and 32 trim units of 0.4 uA
    analog = 2 * 30 + 2 * 30 * 3 / 4 + 32 * 0.4
    print(f"decision: islice_vdda_ua {figures['islice_vdda_ua']:.1f} uA, hand {analog:.1f} uA")
    assert figures["islice_vdda_ua"] == pytest.approx(analog, rel=0.15)

    # Take the comparator's current as its two supplies and the leaf's
    total = figures["islice_vdda_ua"] + figures["islice_vdd_ua"] + figures["ileaf_ua"]
    print(f"decision: islice_ua {figures['islice_ua']:.1f} uA, VDDA {figures['islice_vdda_ua']:.1f} uA, "
          f"VDD {figures['islice_vdd_ua']:.1f} uA and leaf {figures['ileaf_ua']:.1f} uA")
    assert figures["islice_ua"] == pytest.approx(total, abs=0.01)
    assert figures["ileaf_ua"] > 0
    assert figures["tdec_ps"] < PERIOD_PS


def test_leaf_current_matches_a_capacitor_of_the_clock_load(tmp_path, slice_netlist):
    # Compare with a second simulation: the same leaf into a plain capacitor of clk_load_ff, with the slice held
    print("decision: leaf current into the slice against the leaf into a capacitor of the measured clock load")
    figures = figures_of(decide(tmp_path, slice_netlist, "load"), FIGURES)
    load_ff = figures["clk_load_ff"]

    def edit(lines):
        index = next(i for i, line in enumerate(lines) if line.strip() == ".control")
        end = max(i for i, line in enumerate(lines) if line.strip() == ".endc")
        lines = [line.replace("Vclkpin clkd clk 0", f"Vclkpin clkd clk 0\nCpin clk 0 {load_ff}f") for line in lines]
        lines = [line.replace(" clk t0 ", " clkheld t0 ") + "\nVclkheld clkheld 0 0" if line.startswith("X1 ")
                 else line for line in lines]
        control = [".control", "tran 1p 15n 0 10p", "meas tran ileaf avg i(vleaf) from=5n to=15n",
                   "let ileaf_ua = -ileaf * 1e6", "print ileaf_ua", ".endc"]
        return lines[:index] + control + lines[end + 1:]
    capacitor = figures_of(decide(tmp_path, slice_netlist, "capacitor", edit), ("ileaf_ua",))
    print(f"decision: clock load {load_ff:.1f} fF, leaf {figures['ileaf_ua']:.2f} uA into the slice and "
          f"{capacitor['ileaf_ua']:.2f} uA into the capacitor")
    assert figures["ileaf_ua"] == pytest.approx(capacitor["ileaf_ua"], rel=0.1)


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


@pytest.mark.parametrize("tap_shift_mv, device", [(-120, "q3"), (120, "q2")])
def test_largest_forward_bias_is_taken_in_both_orders(tmp_path, slice_netlist, tap_shift_mv, device):
    print(f"decision: taps moved by {tap_shift_mv} mV, {device} carries the largest forward bias")
    names = ("vbc_max_v",) + tuple(f"forward_{name}" for name in JUNCTIONS)
    edit = chain(each_junction(tap_shift_mv), parameters(trim_search=0))
    figures = figures_of(decide(tmp_path, slice_netlist, f"forward_{device}", edit), names)
    readings = {name: figures[f"forward_{name}"] for name in JUNCTIONS}
    print("decision: " + ", ".join(f"{name} {value:.3f} V" for name, value in readings.items()))
    assert max(readings, key=readings.get) == device
    assert figures["vbc_max_v"] == pytest.approx(readings[device], abs=1e-6)


def test_forward_bias_matches_operating_points(tmp_path, slice_netlist):
    # Hold the input at each end of the step and take the largest base over collector of the six devices
    print("decision: vbc_max_v against operating points at -400 mV and +400 mV at tt, 27 C, mid code")

    # Slow the full-scale steps to 2 ns, since a 10 ps step couples a spike of about 23 mV onto OUTP
    edit = parameters(step="2n", trim_search=0)
    figures = figures_of(decide(tmp_path, slice_netlist, "forward", edit),
                         FIGURES)

    def edit(lines):
        lines = [line for line in lines if not line.startswith("Bdiff ") and not line.startswith("+ + v(pup)")]
        index = next(i for i, line in enumerate(lines) if line.strip() == ".control")
        end = max(i for i, line in enumerate(lines) if line.strip() == ".endc")
        control = [".control", "let forward_op = -1"]
        for level in ("-0.4", "0.4"):
            control += [f"alter vdiff dc = {level}", "op"]
            for base, collector in JUNCTIONS.values():
                control += [f"if v({base}) - v({collector}) > forward_op",
                            f"  let forward_op = v({base}) - v({collector})", "end"]
        control.append("print forward_op")
        return lines[:index] + ["Vdiff diff 0 0"] + control + lines[end:]
    point = figures_of(decide(tmp_path, slice_netlist, "forward_op", chain(parameters(trim_search=0), edit)),
                       ("forward_op",))
    print(f"decision: vbc_max_v {figures['vbc_max_v']:.4f} V, operating points {point['forward_op']:.4f} V")

    # Allow 20 mV over the operating points: each clock edge kicks OUTP down by about 17 mV at tt, 27 C, through
    # the wide second-stage pair and the followers, while the input sits at full scale
    assert point["forward_op"] <= figures["vbc_max_v"] <= point["forward_op"] + 0.02


def first_value(text, pattern):
    found = re.search(pattern, text, re.MULTILINE)
    assert found, f"no line matching {pattern!r} in the kit's extraction rules"
    return [float(value) for value in found.groups()]


def test_lane_matches_the_kit_per_length_values():
    # Recompute the lane from the nominal Metal5 lines of the kit's Magic extraction rules, in aF and milliohm
    from annulus.spice import PDK_ROOT
    rules = (PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    sidewall, offset = first_value(rules, r"^\s*defaultsidewall\s+allm5\s+metal5\s+(\S+)\s+(\S+)")
    (area_substrate,) = first_value(rules, r"^\s*defaultareacap\s+allm5\s+metal5\s+(\S+)")
    (perimeter,) = first_value(rules, r"^\s*defaultperimeter\s+allm5\s+metal5\s+(\S+)")
    (area_metal4,) = first_value(rules, r"^\s*defaultoverlap\s+allm5\s+metal5\s+allm4\s+metal4\s+(\S+)")
    (sheet,) = first_value(rules, r"^\s*resist\s+\(allm5\)/metal5\s+(\S+)")
    length, width, pitch = 480.0, 0.2, 1.25
    per_um = (width * (area_metal4 + area_substrate) / 2 + 2 * perimeter
              + 2 * sidewall / (pitch - width + offset))
    capacitance_ff = per_um * length * 1e-3
    resistance = sheet * 1e-3 * length / width

    deck = (ROOT_BENCHES / "decision.sp").read_text()
    body = deck[deck.index(".subckt lane"):deck.index(".ends", deck.index(".subckt lane"))]
    resistors = [float(value) for value in re.findall(r"^R\d+ \S+ \S+ (\S+)$", body, re.MULTILINE)]
    capacitors = [float(value.rstrip("f")) for value in re.findall(r"^C\d+ \S+ 0 (\S+)$", body, re.MULTILINE)]
    print(f"decision: lane {capacitance_ff:.1f} fF and {resistance:.0f} ohm by hand, {sum(capacitors):.1f} fF and "
          f"{sum(resistors):.0f} ohm in the deck")
    assert len(resistors) == 4 and len(capacitors) == 4
    assert sum(capacitors) == pytest.approx(capacitance_ff, rel=0.01)
    assert sum(resistors) == pytest.approx(resistance, rel=0.01)


def search_shift(millivolts):
    """Offset the trial of the input search alone, so that the threshold it finds moves by minus that much."""
    def edit(lines):
        return [line.replace("v(psearch) * v(trial)", f"v(psearch) * (v(trial) + {millivolts * 1e-3})")
                if line.startswith("Bdiff ") else line for line in lines]
    return edit


@pytest.mark.parametrize("millivolts, fails", [(-0.4, True), (-0.3, False), (2.8, True), (2.7, False)])
def test_threshold_that_contradicts_the_trim_search(tmp_path, slice_netlist, millivolts, fails):
    # At tt, 27 C the search lands on code 16 and 374.75 mV, so a shift of -0.4 mV reports 375.15 mV, just over the
    # ideal 375 mV plus 0.1 mV, and 2.8 mV reports 371.95 mV, just under the ideal less 3 mV
    print(f"decision: input search shifted by {millivolts} mV, the check {'fails' if fails else 'passes'}")
    code, figures, log = decide(tmp_path, slice_netlist, "contradiction", search_shift(millivolts))
    if fails:
        assert code != 0
        assert "contradicts the trim search" in log
        assert "tdec_ps" not in figures
    else:
        checked = figures_of((code, figures, log), FIGURES)
        print(f"decision: threshold {checked['threshold_mv']:.2f} mV at code {checked['trim_code']:.0f}")
        assert checked["trim_code"] == 16
