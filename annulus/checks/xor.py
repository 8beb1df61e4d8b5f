"""XOR of device primitives against the SG13_dev PCells"""

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUNNER = Path(__file__).with_name("xor_klayout.py")


class CannotRun(RuntimeError):
    """The XOR could not be made, which never counts as a pass."""


def xor_cells(cell_a, cell_b):
    """Mismatches of two cells, one row per layer, areas in um2."""
    import klayout.db as db

    layout_a, layout_b = cell_a.layout(), cell_b.layout()
    layers = {}
    for layout in (layout_a, layout_b):
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layers[(info.layer, info.datatype)] = True

    rows = []
    for number, datatype in sorted(layers):
        region_a = _region(cell_a, number, datatype)
        region_b = _region(cell_b, number, datatype)
        difference = (region_a ^ region_b).merged()
        if difference.is_empty():
            continue
        area = difference.area() * layout_a.dbu * layout_a.dbu
        box = difference.bbox().to_dtype(layout_a.dbu)
        rows.append({
            "layer": f"{number}/{datatype}",
            "name": _layer_name(number, datatype),
            "area_um2": round(area, 6),
            "box": [round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)],
        })
    return rows


def _region(cell, number, datatype):
    import klayout.db as db

    layout = cell.layout()
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _layer_name(number, datatype):
    from annulus import tech

    for name, pair in tech.LAYERS.items():
        if pair == (number, datatype):
            return name
    return f"{number}/{datatype}"


def pending_misses(path):
    """Device names listed as miss:xor:DEVICE in the pending list."""
    misses = {}
    if path is None:
        return misses
    for line in Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        if words[0].startswith("miss:xor:"):
            misses[words[0].removeprefix("miss:xor:")] = words[1].strip() if len(words) > 1 else ""
    return misses


def judge(report, misses):
    """Lines to print and the failures, from a report and the listed misses."""
    lines, failures = [], []
    failing_devices = set()
    for case in report["cases"]:
        for row in case["mismatches"]:
            failing_devices.add(case["device"])
            lines.append(f"mismatch {case['device']} {_params_text(case['params'])}: "
                         f"{row['name']} ({row['layer']}) {row['area_um2']:.6f} um2 in {row['box']}")
    for device in sorted(failing_devices):
        if device in misses:
            lines.append(f"open {device}: listed as miss:xor:{device} ({misses[device]})")
        else:
            failures.append(f"{device} differs from its PCell and is not listed in the pending list")
    for device in sorted(set(misses) - failing_devices):
        if device in report["devices"]:
            failures.append(f"nothing differs under miss:xor:{device}: remove the row")
    return lines, failures


def _params_text(params):
    return " ".join(f"{key}={value}" for key, value in params.items())


def run_klayout(request, klayout_path, klayout="klayout"):
    """Run the comparison inside KLayout, where the PCell library lives."""
    binary = shutil.which(klayout)
    if binary is None:
        raise CannotRun(f"{klayout} is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        answer = Path(folder) / "answer.json"
        environment = dict(os.environ)
        environment["KLAYOUT_PATH"] = str(klayout_path)
        environment["ANNULUS_ROOT"] = str(ROOT)
        environment["ANNULUS_XOR_REQUEST"] = json.dumps(request)
        environment["ANNULUS_XOR_ANSWER"] = str(answer)
        result = subprocess.run([binary, "-zz", "-r", str(RUNNER)], env=environment,
                                capture_output=True, text=True, timeout=900)
        if result.returncode != 0 or not answer.is_file():
            tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
            raise CannotRun("KLayout failed: " + " | ".join(tail))
        return json.loads(answer.read_text())


def default_klayout_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CannotRun("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="annulus xor", description=__doc__)
    parser.add_argument("--device", action="append", help="device primitive (default: all)")
    parser.add_argument("--gds", nargs=2, metavar=("A", "B"), help="compare the top cells of two GDS files instead")
    parser.add_argument("--klayout-path", type=Path, help="folder with the SG13_dev PCell library")
    parser.add_argument("--report", type=Path, default=Path("build/xor/report.json"))
    parser.add_argument("--pending", type=Path, help="pending list whose miss:xor:DEVICE rows are open")
    args = parser.parse_args(argv)

    try:
        klayout_path = args.klayout_path or default_klayout_path()
        if args.gds:
            request = {"mode": "files", "files": [str(Path(name).resolve()) for name in args.gds]}
        else:
            from annulus.prims import DEVICES

            names = args.device or sorted(DEVICES)
            unknown = [name for name in names if name not in DEVICES]
            if unknown:
                raise CannotRun(f"unknown device primitive {unknown[0]}; known: {', '.join(sorted(DEVICES))}")
            request = {"mode": "grid", "devices": names}
        print(f"xor: comparing {'two files' if args.gds else ', '.join(request['devices'])} in KLayout", flush=True)
        report = run_klayout(request, klayout_path)
        if report.get("error"):
            raise CannotRun(report["error"])
        misses = pending_misses(args.pending)
    except (CannotRun, OSError, ValueError) as error:
        print(f"xor: error: {error}", file=sys.stderr)
        return 2

    report["klayout_path"] = str(klayout_path)
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(json.dumps(report, indent=1) + "\n")
    lines, failures = judge(report, misses)
    for line in lines:
        print(line)
    for failure in failures:
        print(f"xor: fail: {failure}")
    count = sum(len(case["mismatches"]) for case in report["cases"])
    print(f"xor: {len(report['cases'])} cases, {count} mismatching layers, report in {args.report}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
