"""Model headers and run parsing of the bench harness"""

import pytest

from annulus.spice import RunFailed, figures_of, header


def test_nominal_header_takes_no_mismatch():
    print("spice: tt header without mismatch")
    lines = header("tt", 27, ["cell.spice"])
    assert ".lib cornerHBT.lib hbt_typ" in lines
    assert not any("_mismatch" in line or "mm_ok" in line for line in lines)
    assert lines[-1] == ".include cell.spice"


def test_one_class_mismatched_leaves_the_others_nominal():
    print("spice: ss header with only the npn13G2 mismatched")
    lines = header("ss", -40, [], mismatch=["hbt"])
    assert ".lib cornerHBT.lib hbt_wcs_mismatch" in lines
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".lib cornerRES.lib res_wcs" in lines
    assert ".lib cornerCAP.lib cap_wcs" in lines
    assert ".param mm_ok=1" in lines


def test_every_class_mismatched():
    print("spice: ff header with every class mismatched")
    lines = header("ff", 125, [], mismatch=True)
    for line in (".lib cornerMOSlv.lib mos_ff_mismatch", ".lib cornerHBT.lib hbt_bcs_mismatch",
                 ".lib cornerRES.lib res_bcs_mismatch", ".lib cornerCAP.lib cap_bcs_mismatch"):
        assert line in lines


@pytest.mark.parametrize("corner, classes", [("nokit", False), ("tt", ["nokit"])])
def test_unknown_corner_or_class_is_refused(corner, classes):
    print(f"spice: corner {corner} with classes {classes} refused")
    with pytest.raises((KeyError, ValueError)):
        header(corner, 27, [], mismatch=classes)


@pytest.mark.parametrize("result", [(1, {"x": 1.0}, "error"), (0, {}, "no figures")])
def test_failed_or_empty_run_raises(result):
    print(f"spice: run {result[2]} refused")
    with pytest.raises(RunFailed):
        figures_of(result, ["x"])
