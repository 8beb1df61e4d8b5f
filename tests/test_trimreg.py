"""flash5 trim register: the flip-flop and the five-bit chain, netlisted by xschem and loaded at three corners"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# Process, temperature (C), VDD (V)
CORNERS = {"tt": ("tt", 27, 1.2), "ss": ("ss", -40, 1.08), "ff": ("ff", 125, 1.32)}
# Words as shifted in, most significant bit first; the second catches a bit stuck at either level
PATTERNS = ["10110", "01001"]
DFF_PORTS = "D CLK Q QB VDD VSS".split()
TRIMREG_PORTS = "TCLK TDIN TDOUT T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VDD VSS".split()
LEVELS = [f"t{k}" for k in range(5)] + [f"tb{k}" for k in range(5)] + ["tdout"]
FIGURES = set(LEVELS) | {"word", "supply_v", "idd_ua", "tclk_to_t_ps", "tclk_to_t_min_ps", "tclk_to_tb_ps"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchFailed(AssertionError):
    """ngspice stopped on an error, or printed no figures: the check did not run."""


def netlist(cell, folder):
    """Netlist xschem/CELL.sch with the Makefile's xschem options. xschem looks for a symbol such as
    flash5_dff.sym on XSCHEM_LIBRARY_PATH and then in its working directory, not beside the schematic,
    so xschem/ joins the path (in the one --tcl, since a second --tcl replaces the first)."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert XSCHEMRC.exists(), f"no {XSCHEMRC}"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
               "--tcl", f"set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH {{:{ROOT / 'xschem'}}}; set_paths",
               "-o", str(folder), "-N", f"{cell}.spice", str(ROOT / "xschem" / f"{cell}.sch")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    path = folder / f"{cell}.spice"
    assert result.returncode == 0, f"xschem failed on {cell}: {result.stdout[-1000:]}{result.stderr[-1000:]}"
    assert path.exists(), f"xschem wrote no netlist for {cell}"
    text = path.read_text()
    assert "IS MISSING" not in text, f"a symbol of {cell} was not found:\n{text}"
    return path


def ngspice(folder, name, body):
    """Run one deck in batch mode; return its `name = number` figures. Raise BenchFailed when ngspice
    reports an error or exits non-zero, so that a check that cannot run fails."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / name).write_text(body)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2"))
    text = result.stdout + result.stderr
    figures = {key.lower(): float(value) for key, value in
               re.findall(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", result.stdout, re.MULTILINE)}
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchFailed(f"ngspice exit {result.returncode}: {' | '.join(errors[:4]) or text[-1500:]}")
    return figures


def run_bench(folder, netlist_path, corner, pattern):
    """benches/trimreg.sp with the kit's models, the corner's temperature and the netlist on top, and the
    corner's VDD and the word as .param lines after the deck's own defaults (ngspice keeps the last)."""
    process, temp, vdd = CORNERS[corner]
    bench = (ROOT / "benches" / "trimreg.sp").read_text().splitlines()
    assert bench[0].strip() and not bench[0].startswith(("*", ".")), "the bench's first line must be its title"
    lines = [bench[0], f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f".include {netlist_path}"]
    lines += [line for line in bench[1:] if line.strip().lower() != ".end"]
    bits = " ".join(f"b{4 - k}={bit}" for k, bit in enumerate(pattern))
    lines += [f".param vdd={vdd}", f".param {bits}", ".end"]
    figures = ngspice(folder, f"trimreg_{corner}_{pattern}.sp", "\n".join(lines) + "\n")
    missing = FIGURES - set(figures)
    if missing:
        raise BenchFailed(f"the bench printed no {sorted(missing)}")
    return figures


def devices(text):
    """The MOS lines of a netlist: name, drain, gate, source, bulk, model, w and l in um."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found.append(dict(name=words[0], d=words[1], g=words[2], s=words[3], b=words[4], model=words[5],
                              w=float(sizes["w"].rstrip("u")), l=float(sizes["l"].rstrip("u"))))
    return found


def subckt(text, cell):
    match = re.search(rf"^\.subckt {cell} ([^\n]*)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no .subckt {cell}"
    return match[1].split(), match[2]


def schematic_pins(cell):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    return re.findall(r"^C \{(?:ipin|opin|iopin)\.sym\}.*lab=(\w+)\}", text, re.MULTILINE)


def symbol_pins(cell):
    text = (ROOT / "xschem" / f"{cell}.sym").read_text()
    return re.findall(r"^B 5 .*\{name=(\w+) dir=\w+", text, re.MULTILINE)


def test_flip_flop_is_small_lv_mos_with_one_clock_load(tmp_path):
    print("trimreg: flash5_dff netlist, device models and sizes, and the load on CLK")
    assert schematic_pins("flash5_dff") == DFF_PORTS
    assert symbol_pins("flash5_dff") == DFF_PORTS
    ports, body = subckt(netlist("flash5_dff", tmp_path).read_text(), "flash5_dff")
    assert ports == DFF_PORTS
    mos = devices(body)
    assert len(mos) == 24
    assert len([line for line in body.splitlines() if line.strip() and not line.startswith("*")]) == len(mos)
    for device in mos:
        assert device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"), device
        assert 0.3 <= device["w"] <= 1.0 and device["l"] == 0.13, device
        assert device["b"] == ("VSS" if device["model"] == "sg13_lv_nmos" else "VDD"), device
    on_clock = [device for device in mos if "CLK" in (device["d"], device["g"], device["s"])]
    assert [device["g"] for device in on_clock] == ["CLK", "CLK"], "CLK must see one inverter's gates only"
    width = sum(device["w"] for device in on_clock)
    print(f"trimreg: CLK drives {len(on_clock)} gates, {width:.2f} um of gate width")
    assert width <= 1.0
    for port in ("D", "Q", "QB"):
        assert any(port in (device["d"], device["g"], device["s"]) for device in mos), port


def test_chain_is_five_flip_flops_in_order(tmp_path):
    print("trimreg: flash5_trimreg netlist, ports and the order of the chain")
    assert schematic_pins("flash5_trimreg") == TRIMREG_PORTS
    assert symbol_pins("flash5_trimreg") == TRIMREG_PORTS
    text = netlist("flash5_trimreg", tmp_path).read_text()
    ports, body = subckt(text, "flash5_trimreg")
    assert ports == TRIMREG_PORTS
    subckt(text, "flash5_dff")
    flops = re.findall(r"^x\w+ (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) flash5_dff$", body, re.MULTILINE)
    assert flops == [("TDIN" if k == 0 else f"T{k - 1}", "TCLK", f"T{k}", f"TB{k}", "VDD", "VSS") for k in range(5)]
    # TDOUT repeats T4 through an inverter from TB4, so that every port has a net of its own
    buffer = devices(body)
    assert sorted((device["d"], device["g"]) for device in buffer) == [("TDOUT", "TB4"), ("TDOUT", "TB4")]


@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("corner", list(CORNERS))
def test_word_comes_out_on_t_and_its_complement_on_tb(tmp_path, corner, pattern):
    process, temp, vdd = CORNERS[corner]
    print(f"trimreg: shift {pattern} in at TCLK 50 MHz, {process} {temp} C, VDD {vdd} V")
    path = netlist("flash5_trimreg", tmp_path)
    netlist("flash5_dff", tmp_path)
    figures = run_bench(tmp_path, path, corner, pattern)
    read = "".join(str(round(figures[f"t{k}"])) for k in (4, 3, 2, 1, 0))
    complement = "".join(str(round(figures[f"tb{k}"])) for k in (4, 3, 2, 1, 0))
    print(f"trimreg: {corner} T4..T0 = {read}, TB4..TB0 = {complement}, TDOUT = {figures['tdout']:.0f}, "
          f"TCLK to T {figures['tclk_to_t_min_ps']:.0f} to {figures['tclk_to_t_ps']:.0f} ps, "
          f"to TB up to {figures['tclk_to_tb_ps']:.0f} ps, VDD current {figures['idd_ua']:.2f} uA")
    for name in LEVELS:
        assert figures[name] in (0.0, 1.0), f"{name} = {figures[name]} is no logic level"
    assert read == pattern
    assert complement == "".join("1" if bit == "0" else "0" for bit in pattern)
    assert figures["tdout"] == figures["t4"]
    assert figures["supply_v"] == pytest.approx(vdd)
    assert figures["word"] == int(pattern, 2)
    # Every output toggled at least once, so the delays are measured ones; 50 MHz leaves 10 ns per half period
    assert 50 < figures["tclk_to_t_min_ps"] <= figures["tclk_to_t_ps"] < 1000
    assert figures["tclk_to_t_ps"] < figures["tclk_to_tb_ps"] < 1000
    # Five small flops at 50 MHz: a few uA, nothing that points at a stuck-on path
    assert 0.5 < figures["idd_ua"] < 30


def hold_deck(corner, path, old, offset):
    """One flip-flop whose D leaves level OLD at OFFSET ps (mid-swing) after TCLK crosses VDD/2, with
    100 ps edges on both, as the previous flop's Q would. Prints kept = 1 when Q still shows OLD."""
    process, temp, vdd = CORNERS[corner]
    edge, ramp = 1e-9, 100e-12
    start = edge + offset * 1e-12 - ramp / 2
    return "\n".join([
        "flash5_dff hold need", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f".include {path}",
        f"Vvdd vdd 0 {vdd}",
        f"Vclk clk 0 PWL(0 0 {edge - ramp / 2} 0 {edge + ramp / 2} {vdd})",
        f"Vd d 0 PWL(0 {old * vdd} {start} {old * vdd} {start + ramp} {(1 - old) * vdd})",
        "X1 d clk q qb vdd 0 flash5_dff", "X2 q clk q2 qb2 vdd 0 flash5_dff", "Cq q 0 4f", "Cqb qb 0 4f",
        ".control", "tran 1p 3n 0 10p", f"let kept = (v(q)[length(time) - 1] gt {vdd / 2}) eq {old}",
        "print kept", ".endc", ".end"]) + "\n"


def clock_to_q_deck(corner, path):
    """Two flip-flops, each loaded by the next flop's D and 4 fF as in the chain. A first TCLK edge at 1 ns
    stores the old level; D then settles to the new one 1 ns before the second edge, at 3 ns, whose delays
    to Q are measured: one flop goes from 0 to 1, the other from 1 to 0."""
    process, temp, vdd = CORNERS[corner]
    return "\n".join([
        "flash5_dff clock to Q", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f".include {path}",
        f"Vvdd vdd 0 {vdd}", f"Vclk clk 0 PWL(0 0 0.95n 0 1.05n {vdd} 1.95n {vdd} 2.05n 0 2.95n 0 3.05n {vdd})",
        f"Vdr dr 0 PWL(0 0 1.95n 0 2.05n {vdd})", f"Vdf df 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0)",
        "X1 dr clk qr qbr vdd 0 flash5_dff", "X2 qr clk q2r qb2r vdd 0 flash5_dff", "Cqr qr 0 4f", "Cqbr qbr 0 4f",
        "X3 df clk qf qbf vdd 0 flash5_dff", "X4 qf clk q2f qb2f vdd 0 flash5_dff", "Cqf qf 0 4f", "Cqbf qbf 0 4f",
        ".control", "tran 1p 4n 0 10p",
        f"meas tran rise_s trig v(clk) val={vdd / 2} td=2.5n rise=1 targ v(qr) val={vdd / 2} td=2.5n rise=1",
        f"meas tran fall_s trig v(clk) val={vdd / 2} td=2.5n rise=1 targ v(qf) val={vdd / 2} td=2.5n fall=1",
        "let clkq_rise_ps = rise_s * 1e12", "let clkq_fall_ps = fall_s * 1e12",
        "print clkq_rise_ps clkq_fall_ps", ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_clock_to_q_exceeds_the_hold_need(tmp_path, corner):
    process, temp, vdd = CORNERS[corner]
    print(f"trimreg: flash5_dff clock to Q against its hold need, {process} {temp} C, VDD {vdd} V")
    path = netlist("flash5_dff", tmp_path)
    figures = ngspice(tmp_path, "clkq.sp", clock_to_q_deck(corner, path))
    clock_to_q = min(figures["clkq_rise_ps"], figures["clkq_fall_ps"])

    # The hold need is the earliest D change, in ps after TCLK, that leaves the old value in the flop.
    # Bisect between a change well before the edge (new value taken) and one well after (old value kept).
    need = {}
    for old in (1, 0):
        taken, kept = -150.0, 250.0
        for offset, expected in ((taken, 0.0), (kept, 1.0)):
            result = ngspice(tmp_path, "hold.sp", hold_deck(corner, path, old, offset))["kept"]
            assert result == expected, f"D {old}->{1 - old} at {offset:+.0f} ps: kept = {result}"
        while kept - taken > 2:
            middle = (taken + kept) / 2
            if ngspice(tmp_path, "hold.sp", hold_deck(corner, path, old, middle))["kept"]:
                kept = middle
            else:
                taken = middle
        need[old] = kept
    hold = max(need.values())
    margin = clock_to_q - hold
    print(f"trimreg: {corner} clock to Q {figures['clkq_rise_ps']:.0f} ps rising, {figures['clkq_fall_ps']:.0f} ps "
          f"falling; hold need {need[0]:+.0f} ps (D rising), {need[1]:+.0f} ps (D falling); margin {margin:.0f} ps")
    # The next flop's D changes one clock-to-Q after the shared edge; what is left over is the TCLK skew the
    # chain takes between neighbours
    assert margin > 50


@pytest.mark.parametrize("fault", ["missing", "cut"])
def test_bench_fails_without_a_working_netlist(tmp_path, fault):
    print(f"trimreg: the bench on a {fault} netlist must fail, with no figures")
    if fault == "missing":
        path = tmp_path / "flash5_trimreg.spice"
    else:
        # As xschem writes it when it cannot find flash5_dff.sym: the chain without its flip-flop
        text = netlist("flash5_trimreg", tmp_path).read_text()
        path = tmp_path / "cut.spice"
        path.write_text(text[:text.index(".subckt flash5_dff")])
    with pytest.raises(BenchFailed) as failure:
        run_bench(tmp_path, path, "tt", PATTERNS[0])
    print(f"trimreg: failed as it must: {str(failure.value)[:160]}")
