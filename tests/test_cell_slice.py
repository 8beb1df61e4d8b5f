"""flash5 slice layout: GDS, port labels and device counts"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from annulus import cells, tech
from annulus.cells import slice as slice_cell

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "flash5_slice.spice"


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    path = cells.write(slice_cell.NAME, tmp_path_factory.mktemp("slice"))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def subcircuits():
    """Device lines of each subcircuit in the netlist, keyed by name."""
    blocks, name = {}, None
    for line in NETLIST.read_text().splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            blocks[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name and line.startswith("X"):
            blocks[name].append(line)
    return blocks


def devices():
    """Every MOS of the slice and its latch as (kind, ng), and the npn count."""
    mos, npns = [], 0
    for lines in subcircuits().values():
        for line in lines:
            found = re.search(r"\bsg13_(lv|hv)_nmos|sg13_lv_pmos", line)
            if found:
                kind = "hv" if "sg13_hv_nmos" in line else "lv"
                mos.append((kind, int(re.search(r"\bng=(\d+)", line).group(1))))
            elif "npn13G2" in line:
                npns += 1
    return mos, npns


def test_gds_writes(top):
    print("slice: GDS and top cell")
    layout, cell = top
    assert cell.name == slice_cell.NAME
    assert not region(layout, cell, "GatPoly").is_empty()


def test_every_port_is_labelled_on_its_metal(top):
    print("slice: port labels in the top cell")
    layout, cell = top
    labelled = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*tech.LAYERS[f"{metal}.text"])
        if index is None:
            continue
        shapes = region(layout, cell, metal)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text_dpos.to_itype(layout.dbu)
            probe = db.Region(db.Box(point, point).enlarged(1))
            assert not (shapes & probe).is_empty(), f"label {shape.text_string} on {metal} sits off its metal"
            labelled[shape.text_string] = metal
    assert sorted(labelled) == sorted(slice_cell.PORTS)


def test_ports_follow_the_netlist():
    print("slice: port list against build/netlist/flash5_slice.spice")
    header = re.search(r"^\.subckt flash5_slice (.*)$", NETLIST.read_text(), re.MULTILINE).group(1)
    assert header.split() == list(slice_cell.PORTS)


def test_gate_count_matches_the_netlist(top):
    print("slice: gate regions against the netlist")
    layout, cell = top
    mos, _ = devices()
    activ = region(layout, cell, "Activ")
    poly = region(layout, cell, "GatPoly").merged()
    oxide = region(layout, cell, "ThickGateOx").merged()

    # Count fingers as channels, devices as gate polygons that cross diffusion
    channels = (poly & activ).merged()
    gates = poly.interacting(activ)
    assert channels.count() == sum(ng for _, ng in mos)
    assert gates.count() == len(mos)
    assert gates.inside(oxide).count() == sum(1 for kind, _ in mos if kind == "hv")


def test_npn_count_matches_the_netlist(top):
    print("slice: emitter windows against the netlist")
    layout, cell = top
    _, npns = devices()
    assert npns == 6
    assert region(layout, cell, "EmWind").merged().count() == npns
