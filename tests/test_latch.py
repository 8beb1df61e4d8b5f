"""flash5 latch bench: decisions, polarity and clock-to-Q"""

import pytest

from annulus.spice import RunFailed, bench, figures_of, header, netlist, run

FIGURES = ("tq10_ps", "tq10_up_ps", "tq10_down_ps", "tq1_ps", "tq1_up_ps", "tq1_down_ps", "wrong10", "wrong1",
           "reset_mv", "kick_inp_mv", "kick_inn_mv", "kickback_mv", "ivdd_ua", "clk_load_ff")
PERIOD_PS = 2000
DECISION_TIME_PS = 400

# One rising edge after 5 ns of reset, 10 mV at the bench's common mode, Q starting low
SINGLE = """flash5_latch single decision after a long reset
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 5n 20p 20p 1n 10n)
Vinp inp 0 {vdd-0.05+0.005}
Vinn inn 0 {vdd-0.05-0.005}
X1 inp inn clk q qb vdd 0 flash5_latch
Cq q 0 2f
Cqb qb 0 2f
.ic v(q)=0 v(qb)={vdd}
.control
tran 1p 6n 0 10p
let half = v(vdd)[0] / 2
meas tran clock when v(clk)=half rise=1
meas tran q_rise when v(q)=half rise=1 from=clock
meas tran qb_fall when v(qb)=half fall=1 from=clock
let single_ps = (max(q_rise, qb_fall) - clock) * 1e12
echo "single_ps = $&single_ps"
.endc
.end"""


@pytest.fixture(scope="module")
def latch_netlist(tmp_path_factory):
    print("latch: netlisting xschem/flash5_latch.sch")
    return netlist(tmp_path_factory.mktemp("netlist"), "flash5_latch")


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, latch_netlist):
    print("latch: bench at tt, 27 C")
    figures = figures_of(bench(tmp_path_factory.mktemp("nominal"), "nominal", "latch.sp", netlists=[latch_netlist]),
                         FIGURES)
    print(f"latch: tq10 {figures['tq10_ps']:.1f} ps, tq1 {figures['tq1_ps']:.1f} ps, "
          f"{figures['wrong10']:.0f} and {figures['wrong1']:.0f} wrong")
    return figures


def reversed_inputs(lines):
    return [line.replace("X1 inp inn clk", "X1 inn inp clk") if line.startswith("X1 ") else line for line in lines]


def input_offset(millivolts):
    """Shift INP's source, so that the pattern's two polarities see unequal inputs."""
    def edit(lines):
        return [line.replace("{vcm-vid/2}", f"{{vcm-vid/2+{millivolts}m}}").replace(
                    "{vcm+vid/2}", f"{{vcm+vid/2+{millivolts}m}}") if line.startswith("Vsp ") else line
                for line in lines]
    return edit


def source_resistance(pin, ohms):
    def edit(lines):
        return [f"R{pin} s{pin[-1]} {pin} {ohms}" if line.startswith(f"R{pin} ") else line for line in lines]
    return edit


def test_every_decision_is_right(nominal):
    print("latch: every decision of both runs at tt, 27 C")
    assert nominal["wrong10"] == 0
    assert nominal["wrong1"] == 0
    assert nominal["tq10_ps"] < PERIOD_PS
    assert nominal["tq1_ps"] < PERIOD_PS


def test_reversed_inputs_count_wrong_decisions(tmp_path, latch_netlist):
    print("latch: INP and INN swapped at the latch must count wrong decisions")
    figures = figures_of(bench(tmp_path, "reversed", "latch.sp", netlists=[latch_netlist], edit=reversed_inputs),
                         FIGURES)
    print(f"latch: reversed gives {figures['wrong10']:.0f} and {figures['wrong1']:.0f} wrong, "
          f"tq10 {figures['tq10_ps']:.0f} ps, tq1 {figures['tq1_ps']:.0f} ps")
    assert figures["wrong10"] > 0
    assert figures["wrong1"] > 0
    assert figures["tq10_ps"] == PERIOD_PS
    assert figures["tq1_ps"] == PERIOD_PS


@pytest.mark.parametrize("offset_mv, slower", [(8, "down"), (-8, "up")])
def test_worse_polarity_is_taken_in_both_orders(tmp_path, latch_netlist, offset_mv, slower):
    print(f"latch: INP source shifted by {offset_mv} mV, the {slower} edges see 2 mV and are slower")
    figures = figures_of(bench(tmp_path, f"order_{slower}", "latch.sp", netlists=[latch_netlist],
                               edit=input_offset(offset_mv)), FIGURES)
    print(f"latch: up {figures['tq10_up_ps']:.1f} ps, down {figures['tq10_down_ps']:.1f} ps")
    faster = "up" if slower == "down" else "down"
    assert figures["wrong10"] == 0
    assert figures[f"tq10_{slower}_ps"] > figures[f"tq10_{faster}_ps"]
    assert figures["tq10_ps"] == figures[f"tq10_{slower}_ps"]


@pytest.mark.parametrize("pin, other", [("inp", "inn"), ("inn", "inp")])
def test_larger_kickback_is_taken_in_both_orders(tmp_path, latch_netlist, pin, other):
    print(f"latch: {pin} fed through 6.8 kOhm, so it kicks more than {other}")
    figures = figures_of(bench(tmp_path, f"kick_{pin}", "latch.sp", netlists=[latch_netlist],
                               edit=source_resistance(pin, "6.8k")), FIGURES)
    print(f"latch: inp {figures['kick_inp_mv']:.1f} mV, inn {figures['kick_inn_mv']:.1f} mV")
    assert figures[f"kick_{pin}_mv"] > figures[f"kick_{other}_mv"]
    assert figures["kickback_mv"] == figures[f"kick_{pin}_mv"]


# A leak on one precharged node at a time, against the rail it must leave
@pytest.mark.parametrize("node, rail, ohms", [("SB", "VSS", "10k"), ("RB", "VSS", "10k"), ("SZ", "VSS", "10k"),
                                              ("RZ", "VSS", "10k"), ("S", "VDD", "100k"), ("R", "VDD", "100k")])
def test_every_reset_node_is_read(tmp_path, latch_netlist, nominal, node, rail, ohms):
    print(f"latch: {node} leaks to {rail} through {ohms}, so it ends the low half short of its reset level")
    text = latch_netlist.read_text()
    assert text.count(".ends") == 1, "expected one subcircuit in the latch netlist"
    leaky = tmp_path / "leaky_latch.spice"
    leaky.write_text(text.replace(".ends", f"Rleak {node} {rail} {ohms}\n.ends"))
    figures = figures_of(bench(tmp_path, f"leak_{node}", "latch.sp", netlists=[leaky]), FIGURES)
    print(f"latch: reset_mv {figures['reset_mv']:.2f} mV with the leak, {nominal['reset_mv']:.2f} mV without")
    assert nominal["reset_mv"] < 10 < figures["reset_mv"]


def test_missing_netlist_fails(tmp_path):
    print("latch: no netlist for flash5_latch")
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "missing", "latch.sp", netlists=[tmp_path / "nokit_latch.spice"]), FIGURES)


def test_garbled_netlist_fails(tmp_path):
    print("latch: a netlist cut off inside the subcircuit")
    garbled = tmp_path / "flash5_latch.spice"
    garbled.write_text(".subckt flash5_latch INP INN CLK Q QB VDD VSS\nXM1 TAIL CLK VSS\n")
    with pytest.raises(RunFailed):
        figures_of(bench(tmp_path, "garbled", "latch.sp", netlists=[garbled]), FIGURES)


def test_clock_to_q_matches_a_single_decision(tmp_path, latch_netlist, nominal):
    print("latch: tq10_ps against one decision after a long reset at tt, 27 C")
    lines = SINGLE.splitlines()
    code, figures, log = run(tmp_path, "single", [lines[0]] + header("tt", 27, [latch_netlist]) + lines[1:])
    single = figures_of((code, figures, log), ["single_ps"])["single_ps"]
    print(f"latch: single decision {single:.1f} ps, bench {nominal['tq10_ps']:.1f} ps")
    assert nominal["tq10_ps"] == pytest.approx(single, rel=0.15)


def test_clock_to_q_at_slow_cold_corner(tmp_path, latch_netlist):
    print(f"latch: tq1_ps at ss, -40 C against the decision_time limit of {DECISION_TIME_PS} ps")
    figures = figures_of(bench(tmp_path, "ss_m40", "latch.sp", corner="ss", temp=-40, netlists=[latch_netlist]),
                         FIGURES)
    print(f"latch: ss, -40 C: tq1 {figures['tq1_ps']:.1f} ps, {figures['wrong1']:.0f} wrong")
    assert figures["tq1_ps"] <= DECISION_TIME_PS
