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
    status, error = run(["prim", "hbt-pair", "-o", str(blocker / "pair.gds")], capsys)
    assert status == 2
    assert error.startswith("annulus: error:") and error.count("\n") == 1


def test_installed_script_exits_non_zero():
    print("cli: python -m annulus.cli with --nx 11")
    result = subprocess.run([sys.executable, "-m", "annulus.cli", "prim", "hbt-pair", "--nx", "11"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "nx = 11" in result.stderr
