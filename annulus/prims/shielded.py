"""Shielded route"""

import math

import klayout.db as db

from .. import tech
from ..layout import Drawn, Port, on_grid, require, unique_name
from ..route import CUT, ENDCAP, STACK_PAD, stack, wire

# Metals a route or shield may take, from the bottom
LAYERS = ("m1", "m2", "m3", "m4", "m5")
ENDS = ("A", "B")

# Minimum width and space of each metal, in um
MINIMUM = {name: tech.RULES["M1.a" if name == "m1" else "Mn.a"] for name in LAYERS}
SPACE = {name: tech.RULES["M1.b" if name == "m1" else "Mn.b"] for name in LAYERS}

WIDTH = 0.3
MARGIN = 0.5

# Landing pad of a via, the least solid piece of shield that a caller can tie down
PAD = CUT + 2 * ENDCAP


def _nm(value):
    return round(value * 1000)


def _number(name, value):
    real = isinstance(value, (int, float)) and not isinstance(value, bool)
    require(real and math.isfinite(value), f"shielded route {name} = {value!r} is not a number")
    return float(value)


def _metal(name):
    return tech.METALS[name][0]


def _layer(role, name):
    require(name in LAYERS, f"shielded route {role} = {name!r} is not one of {', '.join(LAYERS)}")


def _points(path):
    """Check the path and return its points as (x, y) pairs in um."""
    try:
        pairs = [tuple(point) for point in path]
    except TypeError:
        pairs = None
    require(pairs is not None and all(len(pair) == 2 for pair in pairs),
            f"shielded route path = {path!r} is not a list of (x, y) points")
    points = [(_number("path x", x), _number("path y", y)) for x, y in pairs]
    require(len(points) >= 2, f"shielded route path has {len(points)} point(s); it needs at least 2")
    for x, y in points:
        require(on_grid(x) and on_grid(y), f"shielded route point ({x:g}, {y:g}) is off the {tech.GRID:g} um grid")
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        require(x1 == x2 or y1 == y2, f"shielded route segment ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) is not Manhattan")
        require((x1, y1) != (x2, y2), f"shielded route segment at ({x1:g}, {y1:g}) is too short: it has no length")
    return points


def _drops(drops, layer_name, shield):
    drops = dict(drops or {})
    for end, target in drops.items():
        require(end in ENDS, f"shielded route drop end = {end!r} is not A or B")
        _layer(f"drop {end}", target)
        require(LAYERS.index(target) < LAYERS.index(layer_name),
                f"shielded route drop {end} to {target} does not go below the route on {layer_name}")
        require(target != shield,
                f"shielded route drop {end} ends on the shield layer {shield}; drop to a metal below it")
    return drops


def check(path, layer="m3", shield="m2", width=WIDTH, margin=MARGIN, drops=None):
    """Refuse what the route cannot draw legally; return the points and drops."""
    _layer("layer", layer)
    _layer("shield", shield)
    require(shield != layer, f"shielded route shield = {shield!r} is the route's own layer")
    width = _number("width", width)
    margin = _number("margin", margin)
    minimum = MINIMUM[layer]
    require(width >= minimum - 1e-9,
            f"shielded route width = {width:g} um is under the {_metal(layer)} minimum of {minimum:g} um")
    require(on_grid(width), f"shielded route width = {width:g} um is off the {tech.GRID:g} um grid")

    # Keep both edges on the grid, since the route is centred on its points
    require(on_grid(width, 2 * tech.GRID),
            f"shielded route width = {width:g} um puts the route's edges off the {tech.GRID:g} um grid; "
            f"use a multiple of {2 * tech.GRID:g} um")
    require(margin >= tech.GRID - 1e-9,
            f"shielded route margin = {margin:g} um is under one {tech.GRID:g} um grid step")
    require(on_grid(margin), f"shielded route margin = {margin:g} um is off the {tech.GRID:g} um grid")
    return _points(path), _drops(drops, layer, shield)


def _box(x1, y1, x2, y2):
    return db.Box(_nm(min(x1, x2)), _nm(min(y1, y2)), _nm(max(x1, x2)), _nm(max(y1, y2)))


def _pieces(points, half, holes):
    """Straight pieces of the band that no hole interrupts, as (length, box) in nm."""
    pieces = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        band = _box(x1, y1, x2, y2).enlarged(_nm(half), _nm(half))
        horizontal = y1 == y2
        low, high = (band.left, band.right) if horizontal else (band.bottom, band.top)
        cuts = sorted((hole.left, hole.right) if horizontal else (hole.bottom, hole.top)
                      for hole in holes if hole.overlaps(band))
        free = []
        start = low
        for cut_low, cut_high in cuts:
            if cut_low > start:
                free.append((start, min(cut_low, high)))
            start = max(start, cut_high)
        if start < high:
            free.append((start, high))
        for first, last in free:
            if horizontal:
                box = db.Box(first, band.bottom, last, band.top)
            else:
                box = db.Box(band.left, first, band.right, last)
            pieces.append((last - first, box))
    return pieces


def shielded_route(layout, path, layer="m3", shield="m2", width=WIDTH, margin=MARGIN, drops=None, name=None):
    """Manhattan route on one metal over (or under) a shield band on another, in a cell of its own.

    path is a list of (x, y) points in um on the 5 nm grid, each segment horizontal or
    vertical. The route is drawn width wide, centred on the path and squared off by half its
    width at both ends. The shield band follows the same path margin um wider on each side,
    corners and ends included, so it covers the route everywhere.

    drops maps an end, "A" (the first point) or "B" (the last), to a metal below the route,
    for example {"A": "m1"}. A via stack then runs from the route down to that metal at the
    end. Where the stack passes through the shield, the shield keeps a hole of the stack's
    pad (route.STACK_PAD) grown by the shield metal's space rule (Mn.b), and nothing more.
    Around a hole the band is widened, if need be, to keep a ring of the metal's minimum width.
    The stack's landing pad is the via's own (PAD square) and merges with the caller's metal,
    such as an rppd head, so a Metal1 pad alone is under M1.d.

    Ports:
      A, B    the route ends, on the route metal (the end square), or on the drop metal
              (the stack's landing pad) where the end drops
      SHIELD  the longest straight piece of the band that no hole interrupts, on the shield
              metal, where the caller ties the shield to VSS
    """
    points, drops = check(path, layer, shield, width, margin, drops)
    route_metal, shield_metal = _metal(layer), _metal(shield)
    ends = {"A": points[0], "B": points[-1]}
    half = width / 2 + margin

    # Cut a hole where a drop passes through the shield
    clearance = _nm(STACK_PAD / 2 + SPACE[shield])
    holes = []
    for end, target in drops.items():
        if LAYERS.index(target) < LAYERS.index(shield) < LAYERS.index(layer):
            holes.append(_box(*ends[end], *ends[end]).enlarged(clearance, clearance))

    # Take the longest uninterrupted piece of band as the shield port
    pieces = [piece for piece in _pieces(points, half, holes) if piece[0] >= _nm(PAD)]
    (x1, y1), (x2, y2) = ends["A"], ends["B"]
    require(pieces, f"shielded route path from ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) is too short: its shield "
                    f"keeps no {PAD:g} um piece clear of the drop holes for the SHIELD port")
    piece = max(pieces, key=lambda item: item[0])[1]

    # Draw the route and its drops
    cell = layout.create_cell(unique_name(layout, name or f"shielded_{layer}"))
    wire(cell, route_metal, points, width)
    for end, target in drops.items():
        stack(cell, _metal(target), route_metal, *ends[end])

    # Widen the band round each path segment, then keep a ring of metal round each hole
    band = db.Region()
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        band.insert(_box(x1, y1, x2, y2).enlarged(_nm(half), _nm(half)))
    ring = _nm(MINIMUM[shield])
    for hole in holes:
        band.insert(hole.enlarged(ring, ring))
    band.merge()
    for hole in holes:
        band -= db.Region(hole)
    cell.shapes(layout.layer(*tech.LAYERS[shield_metal])).insert(band)

    ports = []
    for end in ENDS:
        x, y = ends[end]
        if end in drops:
            pad = PAD / 2
            ports.append(Port(end, _metal(drops[end]), db.DBox(x - pad, y - pad, x + pad, y + pad)))
        else:
            ports.append(Port(end, route_metal, db.DBox(x - width / 2, y - width / 2, x + width / 2, y + width / 2)))
    ports.append(Port("SHIELD", shield_metal, piece.to_dtype(tech.DBU)))
    return Drawn(cell, ports)
