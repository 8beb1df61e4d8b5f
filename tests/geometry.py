"""Shapes and labels of drawn cells"""

import klayout.db as db

from annulus import tech


def shapes(cell, name):
    """Merged shapes of one layer in a cell and all that it places."""
    layout = cell.layout()
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def labels(cell, name):
    """Labels drawn in the cell itself, not in its children, by their text, at their points in um."""
    layout = cell.layout()
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return {}
    return {shape.text_string: shape.text_dpos for shape in cell.shapes(index).each() if shape.is_text()}
