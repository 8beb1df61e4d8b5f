"""flash5 trim register flip-flop: layout, port labels and devices against the schematic"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from annulus import cells, tech
from annulus.layout import new_layout
from annulus.cells import dff

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "flash5_dff.sch"


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def schematic_devices():
    """Widths in um of the schematic's pmos and nmos, sorted, with every length."""
    text = SCHEMATIC.read_text()
    found = {"pmos": [], "nmos": []}
    lengths = set()
    for kind, body in re.findall(r"^C \{sg13g2_pr/sg13_lv_(pmos|nmos)\.sym\}[^{]*\{([^}]*)\}", text, re.MULTILINE):
        found[kind].append(float(re.search(r"^w=([\d.]+)u", body, re.MULTILINE).group(1)))
        lengths.add(float(re.search(r"^l=([\d.]+)u", body, re.MULTILINE).group(1)))
    return {kind: sorted(widths) for kind, widths in found.items()}, lengths


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    print("dff: writing the layout")
    path = cells.write(dff.NAME, tmp_path_factory.mktemp("dff"))
    assert path.exists()
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_every_port_is_labelled_on_its_metal(written):
    print("dff: port labels in the top cell")
    layout, top = written
    assert top.name == dff.NAME
    labelled = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*tech.LAYERS[f"{metal}.text"])
        if index is None:
            continue
        shapes = region(layout, top, metal)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text_dpos.to_itype(layout.dbu)
            probe = db.Region(db.Box(point, point).enlarged(1))
            assert not (shapes & probe).is_empty(), f"label {shape.text_string} on {metal} sits off its metal"
            labelled[shape.text_string] = metal
    assert sorted(labelled) == sorted(dff.PORTS)


def test_ports_follow_the_schematic():
    print("dff: port list against xschem/flash5_dff.sch")
    pins = re.findall(r"^C \{(?:ipin|opin|iopin)\.sym\}.*lab=(\w+)\}", SCHEMATIC.read_text(), re.MULTILINE)
    assert pins == list(dff.PORTS)


def test_devices_match_the_schematic(written):
    print("dff: gate regions against the schematic's devices")
    layout, top = written
    gates = region(layout, top, "GatPoly") & region(layout, top, "Activ")
    implant = region(layout, top, "pSD")
    widths, lengths = schematic_devices()
    drawn = {"pmos": [], "nmos": []}
    for polygon in gates.merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        kind = "pmos" if not (implant & db.Region(polygon)).is_empty() else "nmos"
        drawn[kind].append(round(box.height(), 3))
        assert round(box.width(), 3) in lengths, f"gate at {box} is {box.width():.3f} um long"
    print(f"dff: {len(drawn['pmos'])} pmos and {len(drawn['nmos'])} nmos gates drawn")
    assert len(drawn["pmos"]) + len(drawn["nmos"]) == 24
    assert {kind: sorted(values) for kind, values in drawn.items()} == widths


def test_d_and_q_meet_the_edges_on_metal2():
    print("dff: D and Q reach opposite edges at one height, so copies chain by abutment")
    layout = new_layout()
    drawn = dff.draw(layout)
    extent = drawn.cell.dbbox()
    ports = {port.name: port for port in drawn.ports}
    assert ports["D"].layer == ports["Q"].layer == "Metal2"
    assert ports["D"].box.left == pytest.approx(extent.left)
    assert ports["Q"].box.right == pytest.approx(extent.right)
    assert (ports["D"].box.bottom, ports["D"].box.top) == pytest.approx((ports["Q"].box.bottom, ports["Q"].box.top))
