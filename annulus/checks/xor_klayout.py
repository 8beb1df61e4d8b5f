"""XOR runner inside KLayout"""

import json
import os
import sys
import traceback

sys.path.insert(0, os.environ["ANNULUS_ROOT"])

import klayout.db as db

from annulus.checks.xor import xor_cells


def load_top(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def compare_files(request):
    path_a, path_b = request["files"]
    # Keep both layouts referenced while their cells are compared
    layout_a, cell_a = load_top(path_a)
    layout_b, cell_b = load_top(path_b)
    mismatches = xor_cells(cell_a, cell_b)
    return {"devices": [], "cases": [{"device": "files", "params": {"a": path_a, "b": path_b},
                                      "mismatches": mismatches}]}


def compare_grid(request):
    import pya

    from annulus.layout import new_layout
    from annulus.prims import DEVICES

    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the SG13_dev PCell library did not load; check KLAYOUT_PATH")

    cases = []
    for name in request["devices"]:
        device = DEVICES[name]
        pcell_id = library.layout().pcell_id(device.pcell)
        if pcell_id is None:
            raise RuntimeError(f"SG13_dev has no PCell {device.pcell}")
        for params in device.grid():
            print(f"xor: {name} {params}", flush=True)
            ours = new_layout()
            ours.technology_name = "sg13g2"
            drawn = device.draw(ours, **params)

            theirs = new_layout()
            theirs.technology_name = "sg13g2"
            pcell_params = device.pcell_params(**params)
            variant = theirs.add_pcell_variant(library, pcell_id, pcell_params)
            top = theirs.create_cell("pcell")
            top.insert(db.CellInstArray(variant, db.Trans()))
            top.flatten(-1, True)

            cases.append({"device": name, "pcell": device.pcell, "params": params,
                          "pcell_params": {key: str(value) for key, value in pcell_params.items()},
                          "mismatches": xor_cells(drawn.cell, top)})
    return {"devices": list(request["devices"]), "cases": cases}


def main():
    answer = os.environ["ANNULUS_XOR_ANSWER"]
    try:
        request = json.loads(os.environ["ANNULUS_XOR_REQUEST"])
        report = compare_files(request) if request["mode"] == "files" else compare_grid(request)
    except Exception as error:
        traceback.print_exc()
        report = {"error": f"{type(error).__name__}: {error}"}
    with open(answer, "w") as stream:
        json.dump(report, stream)


main()
