"""XOR check"""

import json

import klayout.db as db
import pytest

from annulus.checks import xor


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("device")
    for (number, datatype), box in boxes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


BOXES = [((8, 0), (0, 0, 1.0, 0.5)), ((1, 0), (-0.2, -0.2, 1.2, 0.7)), ((6, 0), (0.1, 0.1, 0.26, 0.26))]


def run(tmp_path, *args):
    report = tmp_path / "report.json"
    code = xor.main([*args, "--report", str(report)])
    return code, (json.loads(report.read_text()) if report.is_file() else None)


def test_identical_cells_give_no_mismatch(tmp_path):
    print("xor: two identical cells")
    a = write_gds(tmp_path / "a.gds", BOXES)
    b = write_gds(tmp_path / "b.gds", BOXES)
    code, report = run(tmp_path, "--gds", str(a), str(b))
    assert code == 0
    assert report["cases"][0]["mismatches"] == []


def test_one_grid_shift_is_reported(tmp_path):
    print("xor: one Metal1 shape moved by one 5 nm grid step")
    shifted = [((8, 0), (0.005, 0, 1.005, 0.5))] + BOXES[1:]
    a = write_gds(tmp_path / "a.gds", BOXES)
    b = write_gds(tmp_path / "b.gds", shifted)
    code, report = run(tmp_path, "--gds", str(a), str(b))
    rows = report["cases"][0]["mismatches"]
    assert code == 1
    assert [row["layer"] for row in rows] == ["8/0"]
    assert rows[0]["name"] == "Metal1"
    assert rows[0]["area_um2"] == pytest.approx(2 * 0.005 * 0.5)


def test_missing_pcell_library_fails(tmp_path):
    print("xor: KLAYOUT_PATH at a made-up kit folder")
    folder = tmp_path / "nokit"
    folder.mkdir()
    code, report = run(tmp_path, "--device", "npn", "--klayout-path", str(folder))
    assert code == 2
    assert report is None


def test_garbled_gds_fails(tmp_path):
    print("xor: a GDS file of garbage")
    a = write_gds(tmp_path / "a.gds", BOXES)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    code, report = run(tmp_path, "--gds", str(a), str(garbled))
    assert code == 2


def test_missing_gds_fails(tmp_path):
    print("xor: a GDS file that is not there")
    a = write_gds(tmp_path / "a.gds", BOXES)
    code, report = run(tmp_path, "--gds", str(a), str(tmp_path / "absent.gds"))
    assert code == 2


def test_unknown_device_fails(tmp_path):
    code, report = run(tmp_path, "--device", "nodevice")
    assert code == 2


def case(device, mismatches):
    return {"device": device, "params": {"w": 1}, "mismatches": mismatches}


ROW = {"layer": "8/0", "name": "Metal1", "area_um2": 0.01, "box": [0, 0, 1, 1]}


def test_listed_mismatch_is_open():
    report = {"devices": ["npn", "nmos"], "cases": [case("npn", [ROW]), case("nmos", [])]}
    lines, failures = xor.judge(report, {"npn": "contact row offset"})
    assert failures == []
    assert any(line.startswith("open npn") for line in lines)


def test_unlisted_mismatch_fails():
    report = {"devices": ["npn", "nmos"], "cases": [case("npn", []), case("nmos", [ROW])]}
    lines, failures = xor.judge(report, {"npn": "contact row offset"})
    assert len(failures) == 2
    assert "nmos differs" in failures[0]
    assert "remove the row" in failures[1]


def test_pending_rows_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# header\nmiss:xor:rppd   head contacts one grid off\nmiss:*  an own test case\n")
    assert xor.pending_misses(pending) == {"rppd": "head contacts one grid off"}
