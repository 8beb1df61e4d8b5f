"""annulus command line"""

import subprocess
import sys

import klayout.db as db
import pytest

from annulus.cli import main


def run(argv, capsys):
    status = main(argv)
    error = capsys.readouterr().err
    return status, error


def test_hbt_pair_writes_layout_and_netlist(tmp_path, capsys):
    print("cli: hbt-pair --nx 2 --ring ptap")
    output = tmp_path / "hbtpair.gds"
    status, error = run(["prim", "hbt-pair", "--nx", "2", "--ring", "ptap", "-o", str(output)], capsys)
    assert status == 0, error
    layout = db.Layout()
    layout.read(str(output))
    assert layout.top_cell().name == "hbtpair"
    netlist = output.with_suffix(".spice").read_text()
    assert ".subckt hbtpair C1 B1 C2 B2 E VSS" in netlist
    assert netlist.count("npn13G2 Nx=2") == 2


@pytest.mark.parametrize("argv, words", [
    (["prim", "hbt-quad"], "invalid choice: 'hbt-quad'"),
    (["prim", "hbt-pair", "--nx", "0"], "nx = 0"),
    (["prim", "hbt-pair", "--nx", "11"], "nx = 11"),
    (["prim", "hbt-pair", "--nx", "two"], "invalid int value"),
    (["prim", "hbt-pair", "--ring", "nokit"], "ring = 'nokit'"),
])
def test_bad_arguments_fail_in_one_line(argv, words, tmp_path, capsys):
    print(f"cli: {' '.join(argv)} refused")
    status, error = run(argv + ["-o", str(tmp_path / "pair.gds")] if argv[1] == "hbt-pair" else argv, capsys)
    assert status == 2
    assert words in error
    assert error.count("\n") == 1 and error.startswith("annulus: error:")
    assert not (tmp_path / "pair.gds").exists()


def test_unwritable_output_folder_fails(tmp_path, capsys):
    print("cli: output under a file, which cannot be a folder")
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where the folder should be\n")
    output = blocker / "pair.gds"
    status, error = run(["prim", "hbt-pair", "-o", str(output)], capsys)
    assert status == 2
    assert error.startswith("annulus: error:") and error.count("\n") == 1
    assert f"cannot write {output}: {blocker} is not a folder" in error
    assert blocker.read_text() == "a file where the folder should be\n"


@pytest.mark.parametrize("argv", [
    ["prim", "hbt-pair", "--nx", "2"],
    ["prim", "cmim-array", "--units", "2x2"],
    ["prim", "rppd-ladder", "--taps", "4"],
])
def test_output_in_system_folder_fails_in_one_line(argv):
    print(f"cli: {' '.join(argv)} -o /proc/x.gds refused")
    result = subprocess.run([sys.executable, "-m", "annulus.cli"] + argv + ["-o", "/proc/x.gds"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith("annulus: error: cannot write /proc/x.gds:")
    assert result.stderr.count("\n") == 1 and "Traceback" not in result.stderr
    assert "writing" not in result.stdout


def test_unwritable_netlist_leaves_no_layout(tmp_path, capsys):
    print("cli: netlist path taken by a folder, so no layout is written alone")
    output = tmp_path / "pair.gds"
    output.with_suffix(".spice").mkdir()
    status, error = run(["prim", "hbt-pair", "-o", str(output)], capsys)
    assert status == 2
    assert error.startswith(f"annulus: error: cannot write {output}:") and error.count("\n") == 1
    assert not output.exists()


def test_drawing_fault_keeps_its_traceback(tmp_path, monkeypatch):
    print("cli: a fault in the drawing code is raised, not reported as bad input")
    from annulus.prims import hbt_pair

    def broken(*args, **kwargs):
        raise RuntimeError("drawing fault")

    monkeypatch.setattr(hbt_pair, "hbt_pair", broken)
    output = tmp_path / "pair.gds"
    with pytest.raises(RuntimeError, match="drawing fault"):
        main(["prim", "hbt-pair", "-o", str(output)])
    assert sorted(tmp_path.iterdir()) == []


def test_installed_script_exits_non_zero():
    print("cli: python -m annulus.cli with --nx 11")
    result = subprocess.run([sys.executable, "-m", "annulus.cli", "prim", "hbt-pair", "--nx", "11"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "nx = 11" in result.stderr
