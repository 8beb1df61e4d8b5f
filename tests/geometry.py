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


def mirror_faults(cell, together=()):
    """Layers whose shapes, reflected about x = 0, differ from themselves, labels and pins left out.

    Each group of layers named in together is joined first and judged as one. A cell with no shapes
    is a fault.
    """
    layout = cell.layout()
    groups = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = next((key for key, value in tech.LAYERS.items() if value == (info.layer, info.datatype)), None)
        if name is None or name.endswith((".text", ".pin")) or name == "TEXT":
            continue
        key = next(("+".join(group) for group in together if name in group), name)
        groups.setdefault(key, db.Region())
        groups[key] += db.Region(cell.begin_shapes_rec(index))
    groups = {key: region.merged() for key, region in groups.items() if not region.is_empty()}
    if not groups:
        return ["no shapes"]
    mirror = db.Trans(db.Trans.M90)
    return sorted(key for key, region in groups.items() if not (region ^ region.transformed(mirror)).is_empty())
