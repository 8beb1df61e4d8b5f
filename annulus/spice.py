"""Netlisting and batch ngspice runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBS = PDK_ROOT / "ihp-sg13g2" / "libs.tech"

# Model sections, supplies and the matching corner names of signoff/flash5.limits.toml
CORNERS = {
    "tt": {"mos": "mos_tt", "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", "vdda": 1.65, "vdd": 1.2},
    "ss": {"mos": "mos_ss", "hbt": "hbt_wcs", "res": "res_wcs", "cap": "cap_wcs", "vdda": 1.57, "vdd": 1.08},
    "ff": {"mos": "mos_ff", "hbt": "hbt_bcs", "res": "res_bcs", "cap": "cap_bcs", "vdda": 1.73, "vdd": 1.32},
}
CLASSES = ("mos", "hbt", "res", "cap")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunFailed(AssertionError):
    """ngspice stopped with an error or printed no figures."""


def netlist(folder, cell):
    """Netlist xschem/CELL.sch as the Makefile does."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    xschemrc = LIBS / "xschem" / "xschemrc"
    assert xschemrc.exists(), f"no {xschemrc}"
    tcl = f"set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH {{:{ROOT / 'xschem'}}}; set_paths"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc), "--tcl", tcl,
               "-o", str(folder), "-N", f"{cell}.spice", str(ROOT / "xschem" / f"{cell}.sch")]
    subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120,
                   env=dict(os.environ, PDK="ihp-sg13g2"))
    path = Path(folder) / f"{cell}.spice"
    assert path.exists(), f"xschem wrote no netlist for {cell}"
    return path


def header(corner, temp, netlists, mismatch=False):
    """Lines that signoff would add in front of a deck: parameters, temperature, models and cells.

    mismatch is False, True for every device class, or a collection of the classes mos, hbt, res and cap.
    """
    settings = CORNERS[corner]
    classes = set(CLASSES) if mismatch is True else set(mismatch or ())
    unknown = classes - set(CLASSES)
    if unknown:
        raise ValueError(f"unknown device classes {sorted(unknown)}")

    def section(kind):
        return settings[kind] + ("_mismatch" if kind in classes else "")

    lines = [f".param vdda={settings['vdda']} vdd={settings['vdd']}", f".temp {temp}",
             f".lib cornerMOSlv.lib {section('mos')}", f".lib cornerMOShv.lib {section('mos')}",
             f".lib cornerHBT.lib {section('hbt')}", f".lib cornerRES.lib {section('res')}",
             f".lib cornerCAP.lib {section('cap')}"]
    if classes:
        lines.append(".param mm_ok=1")
    return lines + [f".include {path}" for path in netlists]


def run(folder, name, deck_lines, seed=None, timeout=600):
    """Run a deck in batch with one thread and return its exit code, figures and log."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    spiceinit = LIBS / "ngspice" / ".spiceinit"
    assert spiceinit.exists(), f"no {spiceinit}"
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")

    # Seed the mismatch draw in the deck, because ngspice does not take rndseed from .spiceinit
    lines = list(deck_lines)
    if seed is not None:
        lines.insert(1, f".options seed={seed}")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    figures = {key: float(value) for key, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", result.stdout, re.MULTILINE)}
    return result.returncode, figures, log


def bench(folder, name, deck, corner="tt", temp=27, netlists=(), mismatch=False, seed=None, edit=None):
    """Run benches/DECK at one corner, with edit mapping the deck's lines before the run."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    if edit:
        lines = edit(lines)
    body = [lines[0]] + header(corner, temp, netlists, mismatch) + lines[1:]
    return run(folder, name, body, seed=seed)


def figures_of(result, names):
    """Figures of a run that must have ended cleanly."""
    code, figures, log = result
    missing = [name for name in names if name not in figures]
    if code != 0 or missing:
        raise RunFailed(f"exit {code}, missing {missing}\n{log[-3000:]}")
    return figures
