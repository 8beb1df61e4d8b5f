"""flash5 trim register: layout, port labels and gates against the netlist"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from annulus import cells, tech
from annulus.cells import trimreg

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "flash5_trimreg.spice"


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def subcircuits():
    """Ports and body lines of each subcircuit in the netlist."""
    found = {}
    name = None
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def transistors(found, name):
    """Count the MOS devices of a subcircuit with its instances expanded."""
    count = 0
    for words in found[name][1]:
        if re.search(r"sg13_lv_(pmos|nmos)", " ".join(words)):
            count += 1
        elif words[0].lower().startswith("x") and words[-1] in found:
            count += transistors(found, words[-1])
    return count


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    print("trimreg: writing the layout")
    path = cells.write(trimreg.NAME, tmp_path_factory.mktemp("trimreg"))
    assert path.exists()
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_every_port_is_labelled_on_its_metal(written):
    print("trimreg: port labels in the top cell")
    layout, top = written
    assert top.name == trimreg.NAME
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
            assert shape.text_string not in labelled, f"label {shape.text_string} is placed twice"
            labelled[shape.text_string] = metal
    assert sorted(labelled) == sorted(trimreg.PORTS)


def test_ports_follow_the_netlist():
    print(f"trimreg: port list against {NETLIST.relative_to(ROOT)}")
    assert NETLIST.exists(), f"no {NETLIST}; netlist xschem/flash5_trimreg.sch first"
    ports, _ = subcircuits()[trimreg.NAME]
    assert ports == list(trimreg.PORTS)


def test_gates_match_the_netlist(written):
    print("trimreg: gate regions against the netlist's devices")
    assert NETLIST.exists(), f"no {NETLIST}; netlist xschem/flash5_trimreg.sch first"
    layout, top = written
    gates = (region(layout, top, "GatPoly") & region(layout, top, "Activ")).merged()
    expected = transistors(subcircuits(), trimreg.NAME)
    print(f"trimreg: {gates.count()} gates drawn, {expected} in the netlist")
    assert expected == 122
    assert gates.count() == expected
