"""Layout helpers"""

from dataclasses import dataclass, field

import klayout.db as db

from . import tech


class ParameterError(ValueError):
    """A primitive parameter outside the kit's range."""


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: db.DBox


@dataclass
class Drawn:
    cell: db.Cell
    ports: list = field(default_factory=list)

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"{self.cell.name} has no port {name}")


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def to_dbu(value):
    return int(round(value / tech.DBU))


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def polygon(cell, name, points):
    shape = db.DPolygon([db.DPoint(x, y) for x, y in points])
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(db.DText(text, x, y))


def on_grid(value, step=tech.GRID):
    return abs(value / step - round(value / step)) < 1e-6


def require(condition, message):
    if not condition:
        raise ParameterError(message)


def unique_name(layout, base):
    name, count = base, 1
    while layout.has_cell(name):
        count += 1
        name = f"{base}_{count}"
    return name


def number_text(value):
    """Print a length in um the way the kit's PCell parameters spell it."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"
