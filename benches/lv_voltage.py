"""Largest sg13_lv terminal voltage of a bench's operating points"""

import argparse
import itertools
import math
import os
import re
import sys
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = {"0", "gnd"}


class Unreadable(Exception):
    pass


def statements(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Unreadable(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and instance lines of each subcircuit."""
    found, name = {}, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword[0] in "xm":
            found[name][1].append([word.lower() for word in words])
    return found


def terminals(words):
    """Model and nodes of an instance line, parameters left out."""
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[-1], nodes[:-1]


def devices(found, name, nets, prefix):
    """Every sg13_lv device under a subcircuit, with its drain, gate, source and bulk as top-level nodes."""
    ports, body = found[name]
    if len(nets) != len(ports):
        raise Unreadable(f"{name} has {len(ports)} ports, its instance {prefix or 'in the deck'} gives {len(nets)}")
    local = dict(zip(ports, nets))

    def node(net):
        return local.get(net, f"{prefix}.{net}")

    for words in body:
        model, nodes = terminals(words)
        instance = f"{prefix}.{words[0]}"
        if model in MODELS:
            if len(nodes) != 4:
                raise Unreadable(f"{instance} has {len(nodes)} nodes, an sg13_lv device has 4")
            yield instance, [node(net) for net in nodes]
        elif model in found:
            yield from devices(found, model, [node(net) for net in nodes], instance)


def operating_point(path):
    """Node voltages of an ngspice ASCII raw file of one point."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise Unreadable(f"{path}: not an ASCII raw file") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise Unreadable(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    values = []
    for line in lines[values_at:values_at + count]:
        fields = line.split()
        try:
            value = float(fields[-1])
        except (IndexError, ValueError) as error:
            raise Unreadable(f"{path}: garbled value line {line!r}") from error
        if not math.isfinite(value):
            raise Unreadable(f"{path}: value {value} is not a finite voltage")
        values.append(value)
    if len(values) != count:
        raise Unreadable(f"{path}: {count} variables but {len(values)} values")
    voltages = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name)
        voltages[match.group(1) if match else name] = value
    return voltages


def worst(pairs_of_devices, voltages, label):
    """Largest voltage across any two terminals of any device, with the device and terminals that carry it."""
    result = None
    for instance, nodes in pairs_of_devices:
        levels = []
        for node in nodes:
            if node in GROUND:
                levels.append(0.0)
            elif node in voltages:
                levels.append(voltages[node])
            else:
                raise Unreadable(f"{label}: no voltage for node {node} of {instance}")
        for (first, low), (second, high) in itertools.combinations(zip("dgsb", levels), 2):
            across = abs(high - low)
            if result is None or across > result[0]:
                result = (across, instance, first + second, label)
    if result is None:
        raise Unreadable(f"{label}: no sg13_lv device found")
    return result


def top_instance(deck, cells):
    """Nodes and subcircuit of the deck's X1."""
    for line in statements(deck):
        words = line.lower().split()
        if words[0] == "x1":
            model, nodes = terminals(words)
            if model not in cells:
                raise Unreadable(f"x1 takes {model}, which the netlist does not define")
            return model, nodes
    raise Unreadable("the deck has no instance X1")


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest sg13_lv terminal voltage over a bench's operating points")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--points", default="powerdown_*.raw")
    args = parser.parse_args(argv)

    try:
        cells = subcircuits((args.folder / "cells.spice").read_text())
        model, nodes = top_instance((args.folder / "run.sp").read_text(), cells)
        listed = list(devices(cells, model, nodes, "x1"))
        points = sorted(args.folder.glob(args.points))
        if not points:
            raise Unreadable(f"no operating point matches {args.points} in {args.folder}")
        readings = [worst(listed, operating_point(path), path.stem) for path in points]
    except (OSError, Unreadable) as error:
        print(f"lv_voltage: error: {error}", file=sys.stderr)
        return 2

    for across, instance, pair, label in readings:
        print(f"lv_voltage: {label}: {across:.4f} V across {pair} of {instance}")
    print(f"lv_devices = {len(listed)}")
    print(f"lv_vmax_v = {max(reading[0] for reading in readings):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
