"""flash5 latch layout: GDS, port labels, device count, size and track rows"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from annulus import cells, tech
from annulus.cells import latch
from annulus.layout import new_layout, rect

from geometry import mirror_faults

# Layers of the crossings, judged together: each net of a twisted pair swaps over one of them
CROSSING = (("Metal4", "Metal5"), ("Via3", "Via4"))

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "flash5_latch.sch"


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    path = cells.write(latch.NAME, tmp_path_factory.mktemp("latch"))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def schematic_devices():
    """Each MOS of the schematic as (kind, ng)."""
    text = SCHEMATIC.read_text()
    blocks = re.findall(r"^C \{sg13g2_pr/sg13_lv_([np])mos\.sym\}[^{]*\{([^}]*)\}", text, re.MULTILINE)
    return [(kind, int(re.search(r"\bng=(\d+)", body).group(1))) for kind, body in blocks]


def test_gds_writes(top):
    print("latch: GDS and top cell")
    layout, cell = top
    assert cell.name == latch.NAME
    assert not region(layout, cell, "GatPoly").is_empty()


def test_every_port_is_labelled_on_its_metal(top):
    print("latch: port labels in the top cell")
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
    assert sorted(labelled) == sorted(latch.PORTS)


def test_ports_follow_the_schematic():
    print("latch: port list against xschem/flash5_latch.sch")
    pins = re.findall(r"^C \{(?:ipin|opin|iopin)\.sym\}.*lab=(\w+)\}", SCHEMATIC.read_text(), re.MULTILINE)
    assert pins == list(latch.PORTS)


def test_device_count_by_gate_regions(top):
    print("latch: gate regions against the schematic")
    layout, cell = top
    devices = schematic_devices()
    assert len(devices) == 27
    activ = region(layout, cell, "Activ")
    poly = region(layout, cell, "GatPoly").merged()
    implant = region(layout, cell, "pSD")

    # Count fingers as channels, devices as gate polygons that cross diffusion
    channels = (poly & activ).merged()
    gates = poly.interacting(activ)
    assert channels.count() == sum(ng for _, ng in devices)
    assert gates.count() == len(devices)
    assert gates.interacting(implant).count() == sum(1 for kind, _ in devices if kind == "p")


def test_cell_stays_compact(top):
    # 31 comparators share 0.08 mm2, so the latch keeps to 600 um2, its mirror plan included
    layout, cell = top
    box = cell.dbbox()
    print(f"latch: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")
    assert box.width() * box.height() <= 600.0
    assert box.center().x == pytest.approx(0.0, abs=tech.GRID)


def test_inputs_lie_on_the_lowest_track_row(top):
    # The slice takes INP and INN straight down on Metal3, so no track may lie below them
    print("latch: INP and INN tracks below every other track")
    layout, cell = top
    index = layout.find_layer(*tech.LAYERS["Metal3.text"])
    labels = {shape.text_string: shape.text_dpos for shape in cell.shapes(index).each() if shape.is_text()}
    tracks = region(layout, cell, "Metal3").merged()
    lowest = min(polygon.bbox().bottom for polygon in tracks.each()) * layout.dbu
    for name in ("INP", "INN"):
        assert labels[name].y - latch.TRACK / 2 == pytest.approx(lowest, abs=tech.GRID)


def test_tracks_that_overlap_on_one_row_are_refused(monkeypatch):
    print("latch: DN put left of DP on their track row")
    rows = {("DP", "DN"): ("DN", "DP")}
    monkeypatch.setattr(latch, "TRACK_ROWS", tuple(rows.get(row, row) for row in latch.TRACK_ROWS))
    with pytest.raises(RuntimeError, match="tracks DN and DP overlap"):
        latch.draw(new_layout())


def test_twisted_net_needs_one_row_each_side(monkeypatch):
    print("latch: SB first on both rows of its twisted pair")
    rows = {("RB", "SB"): ("SB", "RB")}
    monkeypatch.setattr(latch, "TRACK_ROWS", tuple(rows.get(row, row) for row in latch.TRACK_ROWS))
    with pytest.raises(RuntimeError, match="net SB must stand first on one track row and last on one other"):
        latch.draw(new_layout())


def test_every_layer_mirrors_about_the_axis(top):
    # SB, S, SZ, DP and Q mirror RB, R, RZ, DN and QB, and the twisted pairs swap over Metal4 and Metal5 at the axis
    print("latch: every layer against its mirror image about x = 0")
    layout, cell = top
    assert mirror_faults(cell, together=CROSSING) == []


def test_crossings_lie_at_the_axis(top):
    print("latch: Metal4 and Metal5 only at the crossings")
    layout, cell = top
    for name in ("Metal4", "Metal5"):
        box = region(layout, cell, name).bbox()
        assert not box.empty()
        assert max(-box.left, box.right) * layout.dbu <= latch.CROSS + latch.CROSS_PAD[0] / 2 + tech.GRID


def test_twisted_pairs_are_pinned_in_mirror(top):
    print("latch: Q and QB labels mirror each other")
    layout, cell = top
    index = layout.find_layer(*tech.LAYERS["Metal3.text"])
    labels = {shape.text_string: shape.text_dpos for shape in cell.shapes(index).each() if shape.is_text()}
    for first, second in (("Q", "QB"), ("INP", "INN")):
        assert labels[first].x == pytest.approx(-labels[second].x, abs=tech.GRID)
        assert labels[first].y == pytest.approx(labels[second].y, abs=tech.GRID)


def test_shape_one_grid_step_off_its_mirror_is_found(top):
    print("latch: a copy with one Metal2 box moved by one grid step")
    layout, cell = top
    copy = db.Layout()
    copy.dbu = layout.dbu
    target = copy.create_cell("copy")
    target.copy_tree(cell)
    rect(target, "Metal2", -1.0, 20.0, 1.0 + tech.GRID, 20.2)
    assert mirror_faults(target, together=CROSSING) == ["Metal2"]
    rect(target, "Metal2", -1.0 - tech.GRID, 20.0, -1.0, 20.2)
    assert mirror_faults(target, together=CROSSING) == []


def test_crossing_metals_judged_apart_are_found(top):
    print("latch: Metal4, Metal5 and their vias judged each on its own")
    layout, cell = top
    assert mirror_faults(cell) == ["Metal4", "Metal5", "Via4"]
    assert mirror_faults(cell, together=(("Metal4", "Metal5"),)) == ["Via4"]


def test_cell_without_shapes_is_a_mirror_fault():
    print("latch: empty cell")
    layout = new_layout()
    assert mirror_faults(layout.create_cell("empty")) == ["no shapes"]


def test_net_missing_from_the_track_rows_is_refused(monkeypatch):
    print("latch: track rows without SZ")
    rows = tuple(tuple(net for net in row if net != "SZ") for row in latch.TRACK_ROWS)
    monkeypatch.setattr(latch, "TRACK_ROWS", rows)
    with pytest.raises(RuntimeError, match="no track row for SZ"):
        latch.draw(new_layout())
