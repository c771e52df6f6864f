"""Closed tap rings around a box or around everything a cell holds up to met1.

A p-tap ring sits in the substrate and an n-tap ring in an n-well that it
draws over itself and everything inside it. Tap, implant, licon, li, mcon
and met1 all run closed around the ring.
"""

from dataclasses import dataclass

import hdl21 as h
import klayout.db as kdb

from .. import devices, draw, schematic, tech

R = tech.RULES

RING_WIDTH = R["licon.1"] + 2 * R["licon.7"]
KINDS = ("p", "n")

# layers whose shapes a ring must clear; met2 and above may cross it
BELOW_MET2 = ("nwell", "diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "lvtn", "hvtp", "hvi",
              "lvid", "urpm", "poly_res", "li", "mcon", "met1")

# Content to the ring's tap. Metal next to a wide ring needs m1.3ab, and the
# content's implant edges may lie on the ring's own implant edge, which sits
# nsd.5b inside the tap.
CLEARANCE = max(R["m1.3ab"], R["li.3"], R["nsd.5b"] + R["difftap.3"] - R["nsd.5a"])


@dataclass
class Ring:
    kind: str           # "n" for an n-tap ring in n-well, "p" for a p-tap ring
    outer: kdb.Box
    inner: kdb.Box
    metal: kdb.Box      # met1 ring outline (outer edge)


def ring(cell, kind, inner, width=RING_WIDTH):
    """A closed tap ring whose inside edge is the box inner."""
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is neither 'n' nor 'p'")
    if width < RING_WIDTH:
        raise ValueError(f"ring width {width} nm is under {RING_WIDTH} nm, one licon with its "
                         "licon.7 tap enclosure on both sides")
    if width % tech.GRID:
        raise ValueError(f"ring width {width} nm is off the {tech.GRID} nm grid")
    outer = draw.grow(inner, width)
    implant = "nsdm" if kind == "n" else "psdm"
    for side in sides(outer, inner):
        draw.put(cell, "tap", side)
        draw.put(cell, "li", side)
        draw.put(cell, "met1", side)
    for side in sides(draw.grow(outer, R["nsd.5b"]), draw.grow(inner, -R["nsd.5b"])):
        draw.put(cell, implant, side)

    # licon and mcon runs: full length on the bottom and top, shortened on the sides
    # so that no cut of a side comes closer than the cut spacing to a corner cut
    size = R["licon.1"]
    inset = (width - size) // 2
    inset = tech.snap_down(inset)
    for cut, space in (("licon", R["licon.2"]), ("mcon", R["ct.2"])):
        band_x = (outer.left + inset, outer.right - inset)
        for yb in (outer.bottom + inset, outer.top - inset - size):
            for x in draw.cut_positions(band_x[0], band_x[1], size, space):
                draw.box(cell, cut, x, yb, x + size, yb + size)
        low = outer.bottom + inset + size + space
        high = outer.top - inset - size - space
        for xb in (outer.left + inset, outer.right - inset - size):
            for y in draw.cut_positions(low, high, size, space):
                draw.box(cell, cut, xb, y, xb + size, y + size)
    if kind == "n":
        draw.put(cell, "nwell", draw.grow(outer, R["difftap.10"]))
    return Ring(kind, outer, inner, outer)


def sides(outer, inner):
    return [
        kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        kdb.Box(outer.left, inner.top, outer.right, outer.top),
        kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def content_box(cell):
    """Bounding box of the cell's shapes on the layers that a ring must clear."""
    layout = cell.layout()
    box = kdb.Box()
    for name in BELOW_MET2:
        number, datatype = tech.LAYERS[name]
        index = layout.find_layer(kdb.LayerInfo(number, datatype))
        if index is not None:
            box += cell.bbox_per_layer(index)
    return box


def around(cell, kind, clearance=CLEARANCE, width=RING_WIDTH):
    """A ring around everything the cell holds below met2, clearance away."""
    if clearance < CLEARANCE:
        raise ValueError(f"ring clearance {clearance} nm is under the {CLEARANCE} nm that the "
                         "kit's metal, li and tap spacings need")
    box = content_box(cell)
    if box.empty():
        raise ValueError(f"cell {cell.name} holds nothing for a ring to go around")
    inner = draw.grow(box, tech.snap_up(clearance))
    inner = kdb.Box(tech.snap_down(inner.left), tech.snap_down(inner.bottom),
                    tech.snap_up(inner.right), tech.snap_up(inner.top))
    return ring(cell, kind, inner, width)


# greatest of the range, nm
GREATEST = {"width": 2000, "clearance": 5000, "l": 4000, "finger_w": 10000, "fingers": 16}


@dataclass(frozen=True)
class Params:
    """A ring around one wired device, which gives LVS a body to tie."""

    name: str = "guard_ring"
    kind: str = "p"
    width: int = RING_WIDTH
    clearance: int = CLEARANCE
    device: str = "nfet_01v8"
    finger_w: int = 2000
    l: int = 500
    fingers: int = 2

    def check(self):
        if self.kind not in KINDS:
            raise ValueError(f"ring kind {self.kind!r} is neither 'p' (p-tap in substrate) "
                             "nor 'n' (n-tap in n-well)")
        dev = tech.device(self.device)
        if BODY_RING[dev.polarity] != self.kind:
            raise ValueError(f"a {self.kind}-tap ring cannot tie the body of {self.device}; "
                             f"it needs a {BODY_RING[dev.polarity]}-tap ring")
        for what, value in (("width", self.width), ("clearance", self.clearance)):
            if value % tech.GRID:
                raise ValueError(f"{what} {value} nm is off the {tech.GRID} nm grid")
        if self.width < RING_WIDTH:
            raise ValueError(f"ring width {self.width} nm is under {RING_WIDTH} nm, one licon "
                             "with its licon.7 tap enclosure on both sides")
        if self.clearance < CLEARANCE:
            raise ValueError(f"ring clearance {self.clearance} nm is under the {CLEARANCE} nm that "
                             "the kit's metal, li and tap spacings need")
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError(f"the wired device needs an even number of fingers, at least 2, "
                             f"not {self.fingers}")
        devices.check_finger(dev, self.finger_w, self.l)
        devices.check_greatest("ring width", self.width, GREATEST["width"])
        devices.check_greatest("ring clearance", self.clearance, GREATEST["clearance"])
        devices.check_greatest("L", self.l, GREATEST["l"])
        devices.check_greatest("finger width", self.finger_w, GREATEST["finger_w"])
        devices.check_greatest("fingers", self.fingers, GREATEST["fingers"], unit="")
        return dev


BODY_RING = {"n": "p", "p": "n"}


def layout(params):
    dev = params.check()
    drawn, wired = wired_cell(params, dev)
    label_wired(drawn.cell, wired, around(drawn.cell, params.kind, params.clearance, params.width))
    return drawn


def wired_cell(params, dev):
    """A new cell holding a reference's wired device at the origin."""
    lay = draw.new_layout()
    drawn = draw.Drawn(lay, lay.create_cell(params.name))
    wired = devices.wired_row(drawn.cell, dev, params.finger_w, params.l, params.fingers, 0, 0)
    drawn.gates["device"] = wired.row.gates
    return drawn, wired


def label_wired(cell, wired, built):
    """Ports of a wired device inside a ring: its bars and B on the ring's bottom side."""
    for text, (metal, shape) in wired.ports.items():
        draw.label(cell, metal, text, shape)
    draw.label(cell, "met1", "B", kdb.Box(built.outer.left, built.outer.bottom, built.outer.right,
                                          built.inner.bottom))


def wired_module(name, dev, finger_w, l, fingers):
    """Schematic of a wired device whose body is the ring, with ports D, G, S and B."""
    module = h.Module(name=name)
    for port in ("D", "G", "S", "B"):
        module.add(h.Port(), name=port)
    device = schematic.mos(dev, finger_w, l, nf=fingers)
    module.add(device(d=module.D, g=module.G, s=module.S, b=module.B), name="device")
    return module


def schematic_module(params):
    dev = params.check()
    return wired_module(params.name, dev, params.finger_w, params.l, params.fingers)
