"""flash5 preamp core: layout, routing helpers and the gain against gm x RL"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from annulus import cells, tech
from annulus.cells import preamp
from annulus.layout import new_layout
from annulus.prims import rppd
from annulus.route import wire
from annulus.spice import netlist, run

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def texts(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return {}
    found = {}
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found[shape.text_string] = shape.text_dpos
    return found


def test_every_port_is_labelled_on_its_metal(tmp_path):
    print("preamp: port labels in the top cell")
    path = cells.write("flash5_preamp", tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "flash5_preamp"
    labelled = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*tech.LAYERS[metal])
        for name, point in texts(layout, top, f"{metal}.text").items():
            region = db.Region(top.begin_shapes_rec(index))
            probe = db.Region(db.Box(point.to_itype(layout.dbu), point.to_itype(layout.dbu)).enlarged(1))
            assert not (region & probe).is_empty(), f"label {name} on {metal} sits off its metal"
            labelled[name] = metal
    assert sorted(labelled) == sorted(preamp.PORTS)


def test_ports_follow_the_schematic():
    print("preamp: port list against xschem/flash5_preamp.sch")
    schematic = (ROOT / "xschem" / "flash5_preamp.sch").read_text()
    pins = re.findall(r"^C \{(?:ipin|opin|iopin)\.sym\}.*lab=(\w+)\}", schematic, re.MULTILINE)
    assert pins == list(preamp.PORTS)


def test_unknown_cell_is_refused(tmp_path):
    print("cells: unknown cell name")
    with pytest.raises(KeyError, match="no cell 'flash5_nokit'"):
        cells.write("flash5_nokit", tmp_path)


def test_diagonal_wire_is_refused():
    print("route: diagonal segment")
    layout = new_layout()
    cell = layout.create_cell("top")
    with pytest.raises(ValueError, match="not Manhattan"):
        wire(cell, "Metal2", [(0, 0), (1, 1)], 0.3)


def simulate(folder, body):
    code, figures, log = run(folder, "preamp_tt", body.splitlines())
    assert code == 0, log[-2000:]
    return figures, log


def test_gain_at_threshold_matches_gm_times_rl(tmp_path):
    print("preamp: schematic gain at tt, 27 C, against gm x RL")
    bench = (ROOT / "benches" / "preamp.sp").read_text().splitlines()
    body = "\n".join([bench[0], ".param vdda=1.65", ".temp 27",
                      ".lib cornerMOSlv.lib mos_tt", ".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ",
                      f".include {netlist(tmp_path, 'flash5_preamp')}"] + bench[1:]) + "\n"
    figures, result = simulate(tmp_path, body)
    assert {"icoll_ua", "gain_vv"} <= set(figures), result[-2000:]

    # Take gm of one device at a quarter of both tails, and RL from the rppd sheet and heads
    thermal = BOLTZMANN_OVER_CHARGE * (27 + 273.15)
    transconductance = figures["icoll_ua"] / 4 * 1e-6 / thermal
    load = rppd.resistance(**preamp.LOAD)
    hand = transconductance * load
    print(f"preamp: simulated {figures['gain_vv']:.3f} V/V, gm x RL {hand:.3f} V/V "
          f"({figures['icoll_ua']:.1f} uA, {load:.0f} ohm)")

    # Base and emitter resistance only lower the simulated gain, by a few percent at 19 uA
    assert 0.85 * hand < figures["gain_vv"] <= 1.0 * hand


def test_gain_figure_keeps_its_sign(tmp_path):
    print("preamp: swapped inputs read a negative gain")
    bench = (ROOT / "benches" / "preamp.sp").read_text().splitlines()
    swapped = [line.replace("ac 0.5", "ac -0.5") if line.startswith("Vinp") else
               line.replace("ac -0.5", "ac 0.5") if line.startswith("Vinn") else line for line in bench]
    assert swapped != bench
    body = "\n".join([swapped[0], ".param vdda=1.65", ".lib cornerMOSlv.lib mos_tt", ".lib cornerHBT.lib hbt_typ",
                      ".lib cornerRES.lib res_typ", f".include {netlist(tmp_path, 'flash5_preamp')}"] + swapped[1:]) + "\n"
    figures, result = simulate(tmp_path, body)
    assert "gain_vv" in figures, result[-2000:]
    assert figures["gain_vv"] < 0
