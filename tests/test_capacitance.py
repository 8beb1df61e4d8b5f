"""Mirror capacitance of an extracted flash5_latch"""

from pathlib import Path

import pytest

from capacitance import main, read

CASE = Path(__file__).resolve().parent / "cases" / "latch_mirror_caps.spice"


def with_extra(tmp_path, line):
    path = tmp_path / "latch.spice"
    text = CASE.read_text().replace(".ends", f"{line}\n.ends")
    path.write_text(text)
    return str(path)


def test_balanced_case_passes():
    print("capacitance: balanced hand case")
    totals, couplings = read(CASE)
    assert totals["SB"] == pytest.approx(2.8)
    assert couplings[("RB", "SB")] == pytest.approx(0.4)
    assert main([str(CASE)]) == 0


@pytest.mark.parametrize("node", ["sb__a_n1849_36n0", "rb__a_1849_36n0"])
def test_difference_just_past_the_limit_fails_on_either_side(tmp_path, node):
    print(f"capacitance: 0.051 fF more on {node.split('__')[0]}")
    assert main([with_extra(tmp_path, f"Cx {node} VSS 0.051e-15")]) == 1


@pytest.mark.parametrize("node", ["sb__a_n1849_36n0", "rb__a_1849_36n0"])
def test_difference_just_inside_the_limit_passes_on_either_side(tmp_path, node):
    print(f"capacitance: 0.049 fF more on {node.split('__')[0]}")
    assert main([with_extra(tmp_path, f"Cx {node} VSS 0.049e-15")]) == 0


def test_coupling_off_its_mirror_fails(tmp_path):
    # S-Q against R-QB: the totals of S and R differ as well, so either row catches it
    print("capacitance: 0.06 fF from S onto Q only")
    assert main([with_extra(tmp_path, "Cx s__a_n2485_36n0 Q__label3xn0 0.06e-15")]) == 1


def test_garbled_capacitor_line_fails(tmp_path):
    print("capacitance: capacitor line without a value")
    assert main([with_extra(tmp_path, "Cx sb__a_n1849_36n0 VSS")]) == 2


def test_missing_net_fails(tmp_path):
    print("capacitance: netlist without RZ")
    path = tmp_path / "latch.spice"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if "rz__" not in line))
    assert main([str(path)]) == 2


def test_missing_file_fails(tmp_path):
    print("capacitance: no netlist")
    assert main([str(tmp_path / "absent.spice")]) == 2
