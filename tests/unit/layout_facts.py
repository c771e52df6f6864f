"""Facts read from a written GDS: layer regions, gates, rows and centroids."""

from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from cayldo import tech


class LayoutError(Exception):
    pass


def read_gds(path, name):
    if not Path(path).is_file():
        raise LayoutError(f"{path} is missing")
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"{path} holds no cell {name}")
    return layout, cell


def region(layout, cell, name):
    """Merged shapes of one layer, the cell's hierarchy flattened."""
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(kdb.LayerInfo(number, datatype))
    if index is None:
        raise LayoutError(f"{cell.name} has no {name} layer ({number}/{datatype})")
    shapes = kdb.Region(cell.begin_shapes_rec(index))
    if shapes.is_empty():
        raise LayoutError(f"{cell.name} has nothing on {name}")
    shapes.merge()
    return shapes


def labels(layout, cell, metals):
    """Every port label on the label layers of the metals, as {text: (metal, point)}."""
    found = {}
    for metal in metals:
        number, datatype = tech.LAYERS[f"{metal}_label"]
        index = layout.find_layer(kdb.LayerInfo(number, datatype))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text.trans.disp)
    return found


def lands_on(shapes, point):
    """Whether the label point lies on exactly one merged shape."""
    probe = kdb.Region(kdb.Box(point.x, point.y, point.x + 1, point.y + 1))
    return shapes.interacting(probe).count() == 1


def gate_region(layout, cell):
    return region(layout, cell, "poly") & region(layout, cell, "diff")


def gates_by_role(gds, name, gates):
    """Gate polygons of the written GDS, each given the role that layout() reported for it."""
    layout, cell = read_gds(gds, name)
    role_of = {}
    for role, boxes in gates.items():
        for box in boxes:
            key = (box.left, box.bottom, box.right, box.top)
            if key in role_of:
                raise LayoutError(f"gate {box} is reported as {role_of[key]} and {role}")
            role_of[key] = role
    by_role = {role: [] for role in gates}
    for polygon in gate_region(layout, cell).each():
        if not polygon.is_box():
            raise LayoutError(f"gate {polygon} of the GDS is not a rectangle")
        box = polygon.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        if key not in role_of:
            raise LayoutError(f"gate {box} of the GDS is in no role that layout() reported")
        by_role[role_of.pop(key)].append(box)
    if role_of:
        raise LayoutError(f"reported gates with no poly over diff in the GDS: {sorted(role_of)}")
    return by_role


def boxes_region(boxes):
    shapes = kdb.Region()
    for box in boxes:
        shapes.insert(box)
    shapes.merge()
    return shapes


def area(boxes):
    boxes = list(boxes)
    if not boxes:
        raise LayoutError("no box to measure")
    return sum(box.width() * box.height() for box in boxes)


def centroid(boxes):
    """Area-weighted centre of boxes, exact, in database units."""
    boxes = list(boxes)
    total = area(boxes)
    x = sum(box.width() * box.height() * (box.left + box.right) for box in boxes)
    y = sum(box.width() * box.height() * (box.bottom + box.top) for box in boxes)
    return Fraction(x, 2 * total), Fraction(y, 2 * total)


def rows(boxes):
    """Gates grouped into rows by their y span, bottom row first, each row left to right."""
    boxes = list(boxes)
    if not boxes:
        raise LayoutError("no gate to group into rows")
    spans = {}
    for box in boxes:
        spans.setdefault((box.bottom, box.top), []).append(box)
    ordered = sorted(spans)
    for (_, top), (bottom, _) in zip(ordered, ordered[1:]):
        if bottom < top:
            raise LayoutError(f"gate spans overlap in y near {bottom}, so rows are ambiguous")
    return [sorted(spans[span], key=lambda box: box.left) for span in ordered]


def ends(row):
    """Leftmost and rightmost box of a row."""
    row = list(row)
    if not row:
        raise LayoutError("an empty row has no ends")
    return min(row, key=lambda box: box.left), max(row, key=lambda box: box.left)


def span(shapes, x, y, axis="x"):
    """Length of the line through (x, y) along an axis that stays inside the merged shapes."""
    if axis not in ("x", "y"):
        raise LayoutError(f"axis {axis!r} is neither 'x' nor 'y'")
    big = 10 ** 9
    probe = kdb.Box(-big, y, big, y + 1) if axis == "x" else kdb.Box(x, -big, x + 1, big)
    for polygon in (shapes & kdb.Region(probe)).each():
        box = polygon.bbox()
        if box.left <= x < box.right and box.bottom <= y < box.top:
            return box.width() if axis == "x" else box.height()
    raise LayoutError(f"nothing at ({x}, {y})")
