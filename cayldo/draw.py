"""Boxes, cut arrays, via stacks, straps and labels on klayout.db cells."""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech


@dataclass
class Drawn:
    """A generated cell and the parts that tests and benches look for."""

    layout: kdb.Layout
    cell: kdb.Cell
    gates: dict = field(default_factory=dict)    # role -> gate boxes over diffusion
    straps: list = field(default_factory=list)   # one per separately cut segment
    units: dict = field(default_factory=dict)    # capacitor number or divider arm -> unit boxes


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    return layout


def layer(cell, name):
    number, datatype = tech.LAYERS[name]
    return cell.layout().layer(number, datatype)


def box(cell, name, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    for value in (x0, y0, x1, y1):
        if value % tech.GRID:
            raise ValueError(f"{name} box edge {value} nm is off the {tech.GRID} nm grid")
    shape = kdb.Box(x0, y0, x1, y1)
    cell.shapes(layer(cell, name)).insert(shape)
    return shape


def grow(shape, dx, dy=None):
    dy = dx if dy is None else dy
    return kdb.Box(shape.left - dx, shape.bottom - dy, shape.right + dx, shape.top + dy)


def put(cell, name, shape):
    return box(cell, name, shape.left, shape.bottom, shape.right, shape.top)


def cut_positions(low, high, size, space):
    """Centred cut positions in [low, high]; empty when none fits."""
    span = high - low
    if span < size:
        return []
    count = 1 + (span - size) // (size + space)
    used = count * size + (count - 1) * space
    start = tech.snap_down(low + (span - used) // 2)
    return [start + index * (size + space) for index in range(count)]


def cuts(cell, cut, region, space=None):
    """Fill a region with square cuts at the cut's pitch. Returns the count."""
    name, size, rule_space, *_ = tech.CUTS[cut]
    space = rule_space if space is None else space
    xs = cut_positions(region.left, region.right, size, space)
    ys = cut_positions(region.bottom, region.top, size, space)
    for x in xs:
        for y in ys:
            box(cell, name, x, y, x + size, y + size)
    return len(xs) * len(ys)


def via_stack(cell, area, bottom, top, require=1):
    """Join two metals over a rectangle, drawing every metal in between.

    The area is the common footprint; each cut level is filled inside it less
    the larger of its two one-direction enclosures on every side, so both
    metals meet their rules without asking which edge is which.
    """
    order = tech.METAL_STACK
    low, high = order.index(bottom), order.index(top)
    if low >= high:
        raise ValueError(f"via stack from {bottom} to {top} goes nowhere")
    total = []
    for level in order[low:high + 1]:
        put(cell, level, area)
    for level in order[low:high]:
        cut = tech.CUT_ABOVE[level]
        _, size, space, enc_low, enc_low_dir, enc_high, enc_high_dir = tech.CUTS[cut]
        margin = max(enc_low_dir, enc_high_dir, enc_low, enc_high)
        count = cuts(cell, cut, grow(area, -margin))
        if count < require:
            raise ValueError(f"{cut} bank over {area} holds {count} cuts, fewer than {require}")
        total.append(count)
    return total


def label(cell, metal, text, shape):
    """A port: a pin shape over the metal and a text at its centre."""
    text_layer, pin_layer = tech.LABEL_OF[metal]
    put(cell, pin_layer, shape)
    centre = shape.center()
    cell.shapes(layer(cell, text_layer)).insert(kdb.Text(text, kdb.Trans(centre.x, centre.y)))
