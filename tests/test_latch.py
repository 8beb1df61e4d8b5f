"""flash5 latch: decisions and clock-to-Q on the schematic netlist"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FIGURES = ("tq_ps", "wrong", "ivdd_ua")
CLOCK_TO_Q_PS = 180

# Corner, temperature, VDD and input common mode of each run
CASES = {
    "tt_27": ("tt", 27, 1.2, 0.9),
    "ss_m40_cm070": ("ss", -40, 1.08, 0.70),
    "ss_m40_cm110": ("ss", -40, 1.08, 1.10),
    "ff_125": ("ff", 125, 1.32, 0.9),
}


def netlist(folder):
    """Netlist the schematic as the Makefile does."""
    xschemrc = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert xschemrc.exists(), f"no {xschemrc}"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc),
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(folder), "-N", "flash5_latch.spice", str(ROOT / "xschem" / "flash5_latch.sch")]
    subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120, check=True)
    path = folder / "flash5_latch.spice"
    assert path.exists(), "xschem wrote no netlist"
    return path


def simulate(folder, name, path, corner, temp, vdd, vcm, vid=0.01):
    """Run benches/latch.sp on one netlist and return its three figures."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    spiceinit = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.exists(), f"no {spiceinit}"
    shutil.copy(spiceinit, folder / ".spiceinit")

    # Prepend the models and the netlist, and override the defaults right after them
    bench = (ROOT / "benches" / "latch.sp").read_text().splitlines()
    body = [bench[0], f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp}", f".include {path}"]
    for line in bench[1:]:
        body.append(line)
        if line.startswith(".param vdd="):
            body.append(f".param vdd={vdd} vcm={vcm} vid={vid}")
    deck = folder / f"latch_{name}.sp"
    deck.write_text("\n".join(body) + "\n")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (folder / f"latch_{name}.log").write_text(result.stdout + result.stderr)
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE))
    missing = [figure for figure in FIGURES if figure not in found]
    assert result.returncode == 0 and not missing, \
        f"{name}: ngspice exit {result.returncode}, missing {missing}\n{result.stdout[-1500:]}{result.stderr[-1500:]}"
    return {figure: float(found[figure]) for figure in FIGURES}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Netlist once and run every case once for the whole module."""
    folder = tmp_path_factory.mktemp("latch")
    print("latch: netlisting xschem/flash5_latch.sch")
    path = netlist(folder)
    results = {}
    for name, (corner, temp, vdd, vcm) in CASES.items():
        print(f"latch: {name}, {corner} {temp} C, VDD {vdd} V, common mode {vcm} V, 10 mV")
        results[name] = simulate(folder, name, path, corner, temp, vdd, vcm)
        print(f"latch: {name}: tq {results[name]['tq_ps']:.1f} ps, {results[name]['wrong']:.0f} wrong, "
              f"{results[name]['ivdd_ua']:.1f} uA")
    return results


@pytest.mark.parametrize("name", list(CASES))
def test_every_decision_is_right(figures, name):
    print(f"latch: decisions at {name}")
    assert figures[name]["wrong"] == 0


@pytest.mark.parametrize("name", ["ss_m40_cm070", "ss_m40_cm110"])
def test_clock_to_q_at_slow_cold_corner(figures, name):
    print(f"latch: clock-to-Q at {name} against {CLOCK_TO_Q_PS} ps")
    assert figures[name]["tq_ps"] <= CLOCK_TO_Q_PS


def test_reversed_input_reads_wrong(tmp_path):
    print("latch: reversed input at tt, 27 C must count wrong decisions")
    figures = simulate(tmp_path, "reversed", netlist(tmp_path), "tt", 27, 1.2, 0.9, vid=-0.01)
    print(f"latch: reversed input gives {figures['wrong']:.0f} wrong decisions")
    assert figures["wrong"] > 0


def test_missing_netlist_fails(tmp_path):
    print("latch: bench on a netlist that does not exist")
    with pytest.raises(AssertionError, match="missing"):
        simulate(tmp_path, "missing", tmp_path / "flash5_latch.spice", "tt", 27, 1.2, 0.9)
