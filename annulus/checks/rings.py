"""Guard ring check"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import tech
from .report import CannotRun, box_text as _text, box_values as _box, write as _write

# Supply names a ring's Metal1 net must carry, by ring kind
SUPPLIES = {"ptap": ("VSS",), "ntap": ("VDD", "VDDA")}

# Ring kind each device needs
NEEDS = {"npn13G2": "ptap", "nmos": "ptap", "pmos": "ntap"}

DEFAULT_REPORT = "build/rings/report.json"


@dataclass
class Ring:
    band: db.Polygon
    holes: db.Region
    cells: list
    kind: str = None
    problem: str = None
    labels: list = field(default_factory=list)

    @property
    def tied(self):
        return self.kind in SUPPLIES and any(name in SUPPLIES[self.kind] for name in self.labels)

    @property
    def good(self):
        return self.problem is None and self.tied

    def encloses(self, extent):
        return not db.Region(extent).inside(self.holes).is_empty()


@dataclass
class Device:
    kind: str
    extent: db.Polygon
    cells: list
    ring: Ring = None
    reason: str = None


def _where(box, dbu):
    return _text(_box(box, dbu))


class Flat:
    """Flat layers, labels and nets of one top cell."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.dbu = layout.dbu
        self.activ = self.region("Activ").merged()
        self.cont = self.region("Cont")
        self.metal1 = self.region("Metal1").merged()
        self.via1 = self.region("Via1")
        self.metal2 = self.region("Metal2").merged()
        self.psd = self.region("pSD")
        self.nwell = self.region("NWell")

        # Take Metal1 labels from every level, Metal2 labels from the top cell only
        self.metal1_labels = self.texts("Metal1.text", deep=True)
        self.top_metal1_labels = self.texts("Metal1.text", deep=False)
        self.top_metal2_labels = self.texts("Metal2.text", deep=False)

    def index(self, name):
        return self.layout.find_layer(*tech.LAYERS[name])

    def region(self, name):
        index = self.index(name)
        return db.Region(self.top.begin_shapes_rec(index)) if index is not None else db.Region()

    def texts(self, name, deep):
        index = self.index(name)
        if index is None:
            return db.Texts()
        return db.Texts(self.top.begin_shapes_rec(index)) if deep else db.Texts(self.top.shapes(index))

    def cells(self, name, area):
        """Names of the cells that draw shapes of a layer over an area."""
        index = self.index(name)
        found = set()
        if index is None:
            return []
        iterator = self.top.begin_shapes_rec_touching(index, area.bbox())
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                piece = db.Region(shape.polygon.transformed(iterator.trans()))
                if not (piece & area).is_empty():
                    found.add(iterator.cell().name)
            iterator.next()
        return sorted(found)

    def net_labels(self, contacts):
        """Labels on the Metal1 over some contacts, or on its net through Via1 and Metal2."""
        own = self.metal1.interacting(contacts)
        metal1, metal2 = own, db.Region()

        # Walk Metal1 to Metal2 and back until the net stops growing
        while True:
            metal2_next = self.metal2.interacting(self.via1.interacting(metal1))
            metal1_next = self.metal1.interacting(self.via1.interacting(metal2_next)) + own
            metal1_next.merge()
            if metal1_next.count() == metal1.count() and metal2_next.count() == metal2.count():
                break
            metal1, metal2 = metal1_next, metal2_next

        names = set()
        for texts, metal in ((self.metal1_labels, own), (self.top_metal1_labels, metal1),
                             (self.top_metal2_labels, metal2)):
            for text in texts.interacting(metal).each():
                names.add(text.string)
        return own, sorted(names)


def _ring(flat, polygon):
    band = db.Region(polygon)
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    ring = Ring(polygon, (hull - band).merged(), flat.cells("Activ", band))

    # Classify the ring by its implant and well
    psd, nwell = flat.psd & band, flat.nwell & band
    if not psd.is_empty() and not nwell.is_empty():
        ring.problem = "has both pSD and NWell over its Activ"
    elif not psd.is_empty():
        ring.kind = "ptap"
        if not (band - flat.psd).is_empty():
            ring.problem = "has pSD over only part of its Activ"
    elif not nwell.is_empty():
        ring.kind = "ntap"
        if not (band - flat.nwell).is_empty():
            ring.problem = "lies only partly in NWell"
    else:
        ring.problem = "has neither pSD nor NWell over its Activ"

    # Find its contacts, their Metal1 and the labels of that net
    contacts = flat.cont & band
    if contacts.is_empty():
        ring.problem = ring.problem or "has no contacts on its Activ"
        return ring
    metal, ring.labels = flat.net_labels(contacts)
    if metal.is_empty():
        ring.problem = ring.problem or "has no Metal1 over its contacts"
    return ring


def _npns(flat):
    """npn13G2 devices, one per TRANS marker with EmWind inside."""
    index = flat.index("TRANS")
    if index is None:
        return []
    emitters = flat.region("EmWind")
    found = {}
    iterator = flat.top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            marker = shape.polygon.transformed(iterator.trans())
            if not emitters.inside(db.Region(marker)).is_empty():
                # Take the whole device cell as extent, so that its own substrate tie lies inside it.
                # A ring drawn round TRANS within that cell is the tie, not the guard ring.
                extent = marker.bbox()
                if iterator.cell().cell_index() != flat.top.cell_index():
                    extent += iterator.cell().bbox().transformed(iterator.trans())
                key = (extent.left, extent.bottom, extent.right, extent.top)
                found.setdefault(key, Device("npn13G2", db.Polygon(extent), [iterator.cell().name]))
        iterator.next()
    return list(found.values())


def _mos(flat):
    """MOS stages, one per Activ polygon that GatPoly crosses."""
    gates = flat.region("GatPoly") & flat.activ
    devices = []
    for polygon in flat.activ.interacting(gates).each():
        piece = db.Region(polygon)
        gate = gates & piece
        if (gate - flat.nwell).is_empty():
            kind = "pmos"
        elif (gate & flat.nwell).is_empty():
            kind = "nmos"
        else:
            kind = "mos"
        device = Device(kind, polygon, flat.cells("Activ", piece))
        if kind == "mos":
            device.reason = "its gate lies only partly in NWell"
        devices.append(device)
    return devices


def _judge(device, rings, opens, dbu):
    """Pick the innermost good ring of the needed kind, or give the reason there is none."""
    if device.reason:
        return
    need = NEEDS[device.kind]
    supplies = " or ".join(SUPPLIES[need])
    enclosing = sorted((ring for ring in rings if ring.encloses(device.extent)),
                       key=lambda ring: ring.holes.area())
    for ring in enclosing:
        if ring.kind == need and ring.good:
            device.ring = ring
            return

    # Explain the innermost ring of the needed kind first
    same = [ring for ring in enclosing if ring.kind == need]
    if same:
        ring = same[0]
        name = f"{need} ring {_ring_name(ring, dbu)}"
        if ring.problem:
            device.reason = f"{name} {ring.problem}"
        elif ring.labels:
            device.reason = f"{name} is not tied to {supplies}, its net carries {', '.join(ring.labels)}"
        else:
            device.reason = f"{name} carries no label, so it is not tied to {supplies}"
        return
    if enclosing:
        ring = enclosing[0]
        if ring.kind:
            device.reason = (f"only {ring.kind} ring {_ring_name(ring, dbu)} encloses it, "
                             f"a {device.kind} needs a closed {need} ring tied to {supplies}")
        else:
            device.reason = f"ring {_ring_name(ring, dbu)} {ring.problem}"
        return

    # Tell an open ring from none at all
    box = device.extent.bbox()
    around = [polygon for polygon in opens if box.inside(polygon.bbox()) and polygon.bbox() != box]
    if around:
        where = _where(min(around, key=lambda polygon: polygon.bbox().area()).bbox(), dbu)
        device.reason = f"the Activ round it at {where} is not closed, so no {need} ring encloses it"
    else:
        device.reason = f"no closed {need} ring encloses it"


def _ring_name(ring, dbu):
    return f"{'/'.join(ring.cells) or 'top'} at {_where(ring.band.bbox(), dbu)}"


def check(path, cell=None):
    """Devices and rings of a GDS, as a report dictionary."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path} could not be read: {error}") from error

    # Pick the top cell
    if cell is not None:
        if not layout.has_cell(cell):
            raise CannotRun(f"{path} has no cell {cell}")
        top = layout.cell(cell)
    else:
        tops = layout.top_cells()
        if not tops:
            raise CannotRun(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise CannotRun(f"{path} has {len(tops)} top cells ({names}), pass --cell")
        top = tops[0]

    # Find rings and devices
    flat = Flat(layout, top)
    rings = [_ring(flat, polygon) for polygon in flat.activ.each() if polygon.holes() > 0]
    opens = [polygon for polygon in flat.activ.interacting(flat.cont).each() if polygon.holes() == 0]
    devices = _npns(flat) + _mos(flat)
    if not devices:
        raise CannotRun(f"{path} cell {top.name} holds no npn13G2 and no MOS device")
    devices.sort(key=lambda device: (device.extent.bbox().bottom, device.extent.bbox().left, device.kind))
    for device in devices:
        _judge(device, rings, opens, layout.dbu)

    def ring_row(ring):
        return {"cells": ring.cells, "box": _box(ring.band.bbox(), layout.dbu), "kind": ring.kind,
                "labels": ring.labels, "tied": ring.tied, "problem": ring.problem}

    rows = []
    for device in devices:
        rows.append({"kind": device.kind, "cells": device.cells, "box": _box(device.extent.bbox(), layout.dbu),
                     "enclosed": device.ring is not None,
                     "ring": ring_row(device.ring) if device.ring else None, "reason": device.reason})
    failed = sum(1 for device in devices if device.ring is None)
    return {"gds": str(path), "cell": top.name, "result": "fail" if failed else "pass",
            "devices": rows, "rings": [ring_row(ring) for ring in rings],
            "failed": failed, "message": None}


def _print(report):
    for row in report["devices"]:
        where = _text(row["box"])
        name = f"{row['kind']} {'/'.join(row['cells'])} at {where}"
        if row["enclosed"]:
            ring = row["ring"]
            ring_where = _text(ring["box"])
            tie = next(label for label in ring["labels"] if label in SUPPLIES[ring["kind"]])
            print(f"rings: pass  {name} in {ring['kind']} ring {'/'.join(ring['cells'])} at {ring_where} tied to {tie}")
        else:
            print(f"rings: FAIL  {name}: {row['reason']}")
    total = len(report["devices"])
    if report["failed"]:
        print(f"rings: {report['failed']} of {total} devices lack a guard ring tied to their supply")
    else:
        print(f"rings: all {total} devices lie in a closed guard ring tied to their supply")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m annulus.checks.rings",
                                     description="check that every npn13G2 and MOS lies in a guard ring tied to its supply")
    parser.add_argument("gds", help="built GDS file")
    parser.add_argument("--cell", help="top cell to check, needed when the file has several")
    parser.add_argument("--report", default=DEFAULT_REPORT, help="JSON report path")
    args = parser.parse_args(argv)

    print(f"rings: checking {args.gds}" + (f" cell {args.cell}" if args.cell else ""))
    try:
        report = check(args.gds, args.cell)
        _print(report)
        _write(report, args.report)
    except Exception as error:
        # Whatever stops the check is an error, never a pass
        message = str(error) if isinstance(error, CannotRun) else f"{type(error).__name__}: {error}"
        print(f"rings: error: {message}", file=sys.stderr)
        try:
            _write({"gds": args.gds, "cell": args.cell, "result": "error", "message": message,
                    "devices": [], "rings": [], "failed": None}, args.report)
        except CannotRun as failure:
            print(f"rings: error: {failure}", file=sys.stderr)
        return 2

    print(f"rings: report in {args.report}")
    return 1 if report["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
