"""Tap shield check"""

import argparse
import fnmatch
import shlex
import sys
from pathlib import Path

import klayout.db as db

try:
    from .. import route, tech
    from .report import CannotRun, box_text as _text, box_values as _box, write as _write
except ImportError:
    # KLayout runs this file as a plain script, so find the package from the file's own place
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from annulus import route, tech
    from annulus.checks.report import CannotRun, box_text as _text, box_values as _box, write as _write

# Cut between each metal and the next one up
CUTS = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
        ("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"))

# Room left round a tap's own pad on the shield layer, Mn.b plus one grid step
EXCUSE = tech.RULES["Mn.b"] + tech.GRID

# Largest via landing pad that the project draws on each metal. Off its route and device metals
# a tap net may hold nothing larger, so that no stretch of it runs unshielded on another metal.
PADS = {"Metal1": route.CUT + 2 * route.ENDCAP, "Metal2": route.STACK_PAD, "Metal3": route.STACK_PAD,
        "Metal4": route.STACK_PAD, "Metal5": max(route.TOP_LOWER, route.STACK_PAD), "TopMetal1": route.TOP_UPPER}

DEFAULT_REPORT = "build/shields/report.json"


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _metal(name):
    if name not in tech.METALS:
        raise CannotRun(f"unknown layer name {name}, use one of {', '.join(tech.METALS)}")
    return tech.METALS[name]


def _load(path):
    """Layout and its only top cell."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path} could not be read: {error}") from error
    tops = layout.top_cells()
    if not tops:
        raise CannotRun(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CannotRun(f"{path} has {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


class Nets:
    """Nets of one top cell through the metals and vias, named by their labels."""

    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        self.regions = {}

        # Register the metals and cuts, but never Cont or poly, which would join taps through a resistor body
        for lower, cut, upper in CUTS:
            for name in (lower, cut, upper):
                if name not in self.regions:
                    self.regions[name] = self.flat(name)
                    self.extractor.register(self.regions[name], name)
        for metal, _, _ in tech.METALS.values():
            self.extractor.connect(self.regions[metal])
        for lower, cut, upper in CUTS:
            self.extractor.connect(self.regions[lower], self.regions[cut])
            self.extractor.connect(self.regions[cut], self.regions[upper])
        self.extractor.extract_netlist()

        self.circuit = self.extractor.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise CannotRun(f"the extraction of {top.name} gave no circuit")
        self.nets = {}
        self.labels = {}
        self.stray = []
        self.name_labels()

    def flat(self, name):
        index = self.layout.find_layer(*tech.LAYERS[name])
        return db.Region(self.top.begin_shapes_rec(index)) if index is not None else db.Region()

    def texts(self, name):
        # Take labels from every level, placed as the top cell sees them, since the extraction is flat
        index = self.layout.find_layer(*tech.LAYERS[name])
        if index is None:
            return []
        return list(db.Texts(self.top.begin_shapes_rec(index)).each())

    def name_labels(self):
        """Map every label on a metal's text or pin layer to the net under it."""
        for metal, pin, text in tech.METALS.values():
            region = self.regions[metal]
            for name in (text, pin):
                for label in self.texts(name):
                    net = self.extractor.probe_net(region, label.position())

                    # Probing accepts a point one unit off the metal, so confirm that the label touches it
                    if net is not None:
                        shapes = self.extractor.shapes_of_net(net, region, True)
                        if db.Texts(label).interacting(shapes).is_empty():
                            net = None
                    if net is None:
                        where = label.position().to_dtype(self.dbu)
                        self.stray.append({"label": label.string, "layer": name,
                                           "at": [round(where.x, 3), round(where.y, 3)]})
                        continue
                    self.nets[net.cluster_id] = net
                    self.labels.setdefault(net.cluster_id, set()).add(label.string)

    def named(self, pattern):
        """Net ids whose labels match a pattern."""
        return sorted(key for key, names in self.labels.items()
                      if any(fnmatch.fnmatchcase(name, pattern) for name in names))

    def shapes(self, key, metal):
        return self.extractor.shapes_of_net(self.nets[key], self.regions[metal], True).merged()


def _uncovered(nets, key, route, shield, cover):
    """Route shapes of a tap net left bare by the ground shield and the excuse round its own pads."""
    dbu = nets.dbu
    wire = nets.shapes(key, route)
    excused = nets.shapes(key, shield).sized(round(EXCUSE / dbu))
    bare = (wire - cover - excused).merged()
    pieces = sorted(bare.each(), key=lambda piece: (-piece.area(), piece.bbox().bottom, piece.bbox().left))
    return {
        "route_um2": round(wire.area() * dbu * dbu, 6),
        "beyond_pads_um2": round((wire - excused).area() * dbu * dbu, 6),
        "uncovered_um2": round(bare.area() * dbu * dbu, 6),
        "pieces": len(pieces),
        "worst_box": _box(pieces[0].bbox(), dbu) if pieces else None,
    }


def _strays(nets, key, metals):
    """Pieces of a tap net larger than a via pad on metals where it may hold only pads."""
    dbu = nets.dbu
    found = []
    for metal in metals:
        limit = round((PADS[metal] + tech.GRID) / dbu)
        for piece in nets.shapes(key, metal).each():
            box = piece.bbox()
            if box.width() > limit or box.height() > limit:
                found.append((metal, piece.area() * dbu * dbu, _box(box, dbu)))
    found.sort(key=lambda item: (-item[1], item[0], item[2]))
    return found


def check(path, nets_pattern, expect, route="m3", shield="m2", ground="VSS", devices=("m1",)):
    """Shield cover of every tap net of a GDS, as a report dictionary."""
    route_metal, shield_metal = _metal(route)[0], _metal(shield)[0]
    if route_metal == shield_metal:
        raise CannotRun(f"the route and the shield are both on {route_metal}")
    device_metals = [_metal(name)[0] for name in devices]
    if route_metal in device_metals or shield_metal in device_metals:
        raise CannotRun("a device metal must be neither the route nor the shield")
    pad_metals = [metal for metal, _, _ in tech.METALS.values() if metal not in device_metals + [route_metal]]
    layout, top = _load(path)

    # Extract the nets and find the ground
    print(f"shields: extracting the nets of {top.name} through Metal1 to TopMetal1")
    nets = Nets(layout, top)
    grounds = [key for key, names in nets.labels.items() if ground in names]
    if not grounds:
        raise CannotRun(f"no net of {top.name} carries the ground label {ground}")
    cover = db.Region()
    for key in grounds:
        cover += nets.shapes(key, shield_metal)
    cover.merge()

    # Find the tap nets and the labels that name them
    taps = nets.named(nets_pattern)
    print(f"shields: {_count(len(taps), 'net')} match {nets_pattern}, ground {ground} on {_count(len(grounds), 'net')}")
    problems = []
    homes = {}
    for key in taps:
        for name in nets.labels[key]:
            if fnmatch.fnmatchcase(name, nets_pattern):
                homes.setdefault(name, []).append(key)
    for name in sorted(homes):
        if len(homes[name]) > 1:
            problems.append(f"label {name} names {len(homes[name])} separate nets")
    for stray in nets.stray:
        if fnmatch.fnmatchcase(stray["label"], nets_pattern):
            problems.append(f"label {stray['label']} on {stray['layer']} at {stray['at'][0]:g}, {stray['at'][1]:g} "
                            "lies on no metal")
    if not taps:
        problems.append(f"no net carries a label matching {nets_pattern}")
    elif len(taps) != expect:
        problems.append(f"the count of nets matching {nets_pattern} is {len(taps)}, not the expected {expect}")

    # Measure each tap net against the ground shield
    rows = []
    for key in taps:
        names = sorted(name for name in nets.labels[key] if fnmatch.fnmatchcase(name, nets_pattern))
        row = {"net": ",".join(names), "labels": sorted(nets.labels[key]), "reason": None}
        row.update(_uncovered(nets, key, route_metal, shield_metal, cover))
        strays = _strays(nets, key, pad_metals)
        row["stray_um2"] = round(sum(item[1] for item in strays), 6)
        if ground in nets.labels[key]:
            row["reason"] = f"is shorted to the ground {ground}"
        elif len(names) > 1:
            row["reason"] = f"carries the tap labels {', '.join(names)}, a short between taps"
        elif row["beyond_pads_um2"] == 0:
            # Fail a net whose route shapes all lie within the excuse, since it runs on some other metal
            row["reason"] = f"has no {route_metal} route beyond its via pads"
        elif strays:
            metal, _, box = strays[0]
            row["reason"] = (f"runs {row['stray_um2']:g} um2 on metals that may hold only via pads, "
                             f"the worst on {metal} at {_text(box)}")
        elif row["uncovered_um2"] > 0:
            pieces = _count(row["pieces"], "piece")
            row["reason"] = (f"{row['uncovered_um2']:g} um2 of {route_metal} lies outside the {ground} shield "
                             f"on {shield_metal} in {pieces}, the worst at {_text(row['worst_box'])}")
        row["passed"] = row["reason"] is None
        rows.append(row)

    # Put the worst net first
    rows.sort(key=lambda row: (row["passed"], -row["uncovered_um2"], -row["stray_um2"], row["net"]))
    failed = sum(1 for row in rows if not row["passed"]) + len(problems)
    return {"gds": str(path), "cell": top.name, "nets": nets_pattern, "expect": expect, "found": len(taps),
            "route": route_metal, "shield": shield_metal, "devices": device_metals, "ground": ground, "ground_nets": len(grounds),
            "excuse_um": round(EXCUSE, 3), "result": "fail" if failed else "pass", "failed": failed,
            "problems": problems, "taps": rows, "stray_labels": nets.stray, "message": None}


def _print(report):
    for problem in report["problems"]:
        print(f"shields: FAIL  {problem}")
    for row in report["taps"]:
        if not row["passed"]:
            print(f"shields: FAIL  {row['net']} {row['reason']}")
    total = len(report["taps"])
    bad = sum(1 for row in report["taps"] if not row["passed"])
    if report["failed"]:
        others = f", {_count(len(report['problems']), 'label or count problem')}" if report["problems"] else ""
        print(f"shields: {bad} of {_count(total, 'tap net')} matching {report['nets']} fail{others}")
    else:
        print(f"shields: all {_count(total, 'tap net')} matching {report['nets']} lie over the {report['ground']} "
              f"shield on {report['shield']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m annulus.checks.shields",
                                     description="check that every tap route lies over its grounded shield")
    parser.add_argument("gds", help="built GDS file")
    parser.add_argument("--nets", required=True, help="label pattern of the tap nets, as in fnmatch")
    parser.add_argument("--expect", required=True, type=int, help="number of tap nets the layout must have")
    parser.add_argument("--route", default="m3", help="metal of the tap routes, m1 to m5 or tm1")
    parser.add_argument("--shield", default="m2", help="metal of the shield, m1 to m5 or tm1")
    parser.add_argument("--ground", default="VSS", help="label of the shield's ground net")
    parser.add_argument("--devices", default="m1",
                        help="comma list of metals where a tap net meets its devices; elsewhere off the route it "
                             "may hold only via pads")
    parser.add_argument("--report", default=DEFAULT_REPORT, help="JSON report path")
    args = parser.parse_args(argv)

    print(f"shields: checking {args.gds}, nets {args.nets} on {args.route} over {args.ground} on {args.shield}")
    try:
        devices = [name for name in args.devices.split(",") if name]
        report = check(args.gds, args.nets, args.expect, args.route, args.shield, args.ground, devices)
        _print(report)
        _write(report, args.report)
    except Exception as error:
        # Whatever stops the check is an error, never a pass
        message = str(error) if isinstance(error, CannotRun) else f"{type(error).__name__}: {error}"
        print(f"shields: error: {message}", file=sys.stderr)
        try:
            _write({"gds": args.gds, "nets": args.nets, "expect": args.expect, "result": "error",
                    "message": message, "problems": [], "taps": [], "failed": None}, args.report)
        except CannotRun as failure:
            print(f"shields: error: {failure}", file=sys.stderr)
        return 2

    print(f"shields: report in {args.report}")
    return 1 if report["failed"] else 0


if __name__ == "__main__":
    # KLayout passes the command line as one string, given by -rd arguments="..."
    given = globals().get("arguments")
    sys.exit(main(shlex.split(given) if given is not None else None))
