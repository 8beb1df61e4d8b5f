"""flash5 ladder: schematic, floor plan and port labels"""

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from annulus import tech
from annulus.cells import generate, ladder
from annulus.checks.shields import Nets
from annulus.layout import ParameterError, new_layout
from annulus.prims.cmim import capacitance
from annulus.prims.rppd import resistance
from geometry import labels

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "flash5_ladder.sch"
PITCH = 30.0


@pytest.fixture(scope="module")
def drawn():
    print(f"ladder: drawing flash5_ladder at a {PITCH:g} um pitch")
    layout = new_layout()
    result = ladder.draw(layout, pitch=PITCH)
    return layout, result




def instances(cell, prefix):
    return sum(1 for instance in cell.each_inst() if instance.cell.name.startswith(prefix))


def test_committed_schematic_is_the_generated_one(tmp_path):
    print("ladder: regenerating the schematic and comparing it with the committed file")
    assert generate.main([ladder.NAME, "-o", str(tmp_path)]) == 0
    assert (tmp_path / "flash5_ladder.sch").read_text() == SCHEMATIC.read_text()


def test_unknown_generated_schematic_fails(tmp_path):
    print("ladder: asking the generator for a schematic it does not write")
    assert generate.main(["flash5_noladder", "-o", str(tmp_path)]) == 2


def test_folded_order_pairs_taps_k_and_32_minus_k():
    print("ladder: segment ends and rows of the folded order")
    assert ladder.segment_ends(1) == (0, 1)
    assert ladder.segment_ends(16) == (15, 16)
    assert ladder.segment_ends(17) == (17, 16)
    assert ladder.segment_ends(32) == (32, 31)
    for tap in range(1, 16):
        assert ladder.row_of(tap) == ladder.row_of(32 - tap) == tap
    assert ladder.tap_net(0) == "VRN" and ladder.tap_net(32) == "VRP" and ladder.tap_net(16) == "TAP16"


def test_segments_add_to_the_planned_two_kilohm():
    total = ladder.SEGMENTS * resistance(ladder.SEGMENT_WIDTH, ladder.SEGMENT_LENGTH)
    print(f"ladder: {ladder.SEGMENTS} segments give {total:.1f} ohm")
    assert total == pytest.approx(2000.0, rel=0.01)


def test_decoupling_capacitor_is_a_quarter_picofarad():
    # Hand value: 1.5 fF/um2 over (w + 0.01 um) x (l + 0.01 um), plus 40 aF/um of perimeter
    width, length = ladder.CAP_WIDTH + 0.01, ladder.CAP_LENGTH + 0.01
    hand = 1.5e-15 * width * length + 2 * 40e-18 * (width + length)
    print(f"ladder: decoupling capacitor {capacitance(ladder.CAP_WIDTH, ladder.CAP_LENGTH) * 1e15:.1f} fF, "
          f"hand value {hand * 1e15:.1f} fF")
    assert capacitance(ladder.CAP_WIDTH, ladder.CAP_LENGTH) == pytest.approx(hand, rel=0.01)
    assert hand == pytest.approx(0.25e-12, rel=0.02)


def test_every_device_is_placed(drawn):
    layout, result = drawn
    print("ladder: counting segments and capacitors")
    assert instances(result.cell, "rppd") == ladder.SEGMENTS
    assert instances(result.cell, "cmim") == ladder.SEGMENTS - 1


def test_taps_meet_their_rows_at_both_edges(drawn):
    layout, result = drawn
    print("ladder: tap labels on Metal3 at the left edge, one row per pair")
    found = labels(result.cell, "Metal3.text")
    first = found["TAP1"].y - PITCH
    for tap in range(1, 16):
        x, y = found[f"TAP{tap}"].x, found[f"TAP{tap}"].y
        assert x == pytest.approx(ladder.HALF)
        assert y == pytest.approx(tap * PITCH + first)
        assert found[f"TAP{32 - tap}"].y == pytest.approx(tap * PITCH + first + ladder.OFFSET)

    # Check that every tap line reaches the right edge too
    width = result.cell.dbbox().right
    metal3 = db.Region(result.cell.begin_shapes_rec(layout.find_layer(*tech.LAYERS["Metal3"])))
    for tap in range(1, 32):
        y = found[f"TAP{tap}"].y
        probe = db.Box(round((width - ladder.HALF - 0.1) / layout.dbu), round(y / layout.dbu) - 1,
                       round((width - ladder.HALF) / layout.dbu), round(y / layout.dbu) + 1)
        assert not (metal3 & db.Region(probe)).is_empty(), f"TAP{tap} does not reach the right edge"


def test_reference_ends_land_through_rows_of_cuts(drawn):
    layout, result = drawn
    print("ladder: Via1 and Via2 cuts on the VRN and VRP nets")
    nets = Nets(layout, result.cell)
    for name in ("VRN", "VRP"):
        key = nets.named(name)[0]
        for cut in ("Via1", "Via2"):
            count = nets.extractor.shapes_of_net(nets.nets[key], nets.regions[cut], True).count()
            print(f"ladder: {name} has {count} {cut} cuts")
            assert count >= 10


def test_ladder_is_narrow():
    layout = new_layout()
    width = ladder.draw(layout, pitch=PITCH).cell.dbbox().width()
    print(f"ladder: {width:g} um wide")
    assert width < 16.0


# Block plan shares outside the comparator array, in um
CHANNEL_HEIGHT = 8.0
ENCODER_AREA = 5000.0
PERIMETER = 3.0
PLAN_LIMIT = 72000.0
COMPARATOR_LIMIT = 2000.0


def block_plan():
    """Width, height and area of the flash5 top as doc/flash5.md plans it."""
    from annulus.cells import slice

    pitch = ladder.comparator_pitch()
    layout = new_layout()
    strip = ladder.draw(layout, pitch=pitch).cell.dbbox()
    slice_box = new_cell_box(slice.draw)

    # Place two comparators beside the ladder in each of 16 rows
    array_width = 2 * slice_box.width() + strip.width()
    array_height = max(16 * pitch, strip.height())

    # Put the encoder under the array across its width
    encoder_height = ENCODER_AREA / array_width
    width = array_width + 2 * PERIMETER
    height = array_height + CHANNEL_HEIGHT + encoder_height + 2 * PERIMETER
    return width, height, width * height


def test_block_plan_fits_the_area_row_with_margin():
    width, height, area = block_plan()
    print(f"ladder: planned block {width:.2f} x {height:.2f} um, {area:.0f} um2 against {PLAN_LIMIT:.0f} um2")
    assert area <= PLAN_LIMIT


def test_comparator_fits_its_share():
    from annulus.cells import slice, trimreg

    slice_box = new_cell_box(slice.draw)
    register = new_cell_box(trimreg.draw)
    pitch = ladder.comparator_pitch()
    area = slice_box.width() * pitch
    print(f"ladder: comparator {slice_box.width():.2f} x {pitch:.2f} um, {area:.0f} um2 against {COMPARATOR_LIMIT:.0f} um2")
    assert register.width() <= slice_box.width()
    assert area <= COMPARATOR_LIMIT


def new_cell_box(draw):
    layout = new_layout()
    draw(layout)
    return layout.top_cells()[0].dbbox()


def test_ends_and_ground_are_labelled(drawn):
    layout, result = drawn
    print("ladder: VRN, VRP and VSS labels")
    metal3 = labels(result.cell, "Metal3.text")
    assert metal3["VRN"].x < metal3["VRP"].x
    assert "VSS" in labels(result.cell, "Metal2.text")
    assert sorted(metal3) == sorted(name for name in ladder.ports() if name != "VSS")


def test_pitch_just_under_the_least_is_refused():
    pitch = round(ladder.PITCH_MIN - 0.01, 2)
    print(f"ladder: pitch {pitch:g} um, just under {ladder.PITCH_MIN:g} um")
    with pytest.raises(ParameterError, match="under the least"):
        ladder.draw(new_layout(), pitch=pitch)


def test_pitch_off_the_grid_is_refused():
    print("ladder: pitch off the 10 nm grid")
    with pytest.raises(ParameterError, match="off the"):
        ladder.draw(new_layout(), pitch=30.005)


def test_default_pitch_is_the_comparator_height():
    print("ladder: default pitch against the drawn slice, the well gap and the trim register")
    from annulus.cells import slice, trimreg

    height = new_cell_box(slice.draw).height() + ladder.WELL_GAP + new_cell_box(trimreg.draw).height()
    pitch = ladder.comparator_pitch()
    assert height <= pitch < height + 0.02 + 1e-9


def test_kick_peak_matches_charge_over_capacitance(tmp_path):
    # Hand value: 1 fC on a tap's capacitor alone, since every tap rises together and the 30 ps
    # kick is short against the ladder's slowest mode
    hand = 1e-15 / capacitance(ladder.CAP_WIDTH, ladder.CAP_LENGTH) * 1000
    print(f"ladder: settling bench on the schematic at tt, 27 C, hand peak {hand:.1f} mV")
    result = subprocess.run(["signoff", "sim", "signoff/flash5.toml", "ladder", "--schematic", "--corner", "tt",
                             "--at", "temp=27", "-j", "1", "--out", str(tmp_path / "sim")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    logs = list((tmp_path / "sim").rglob("run.log"))
    assert len(logs) == 1
    figures = dict(re.findall(r"^(\w+) = (\S+)$", logs[0].read_text(), re.M))
    peak, memory = float(figures["kick_peak_mv"]), float(figures["memory_pct"])
    print(f"ladder: kick peak {peak:.2f} mV, memory {memory:.2f} %")
    assert peak == pytest.approx(hand, rel=0.25)
    assert 0 < memory < 10
