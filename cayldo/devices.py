"""MOS finger stacks, gate contacts and tap rings: the base of every primitive."""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import draw, tech

R = tech.RULES


@dataclass
class Row:
    """Where a drawn finger stack put its parts, in database units."""

    device: tech.Device
    diff: kdb.Box
    gates: list                 # poly boxes over the diffusion, left to right
    strips: list                # source and drain regions, left to right
    metal: list                 # met1 strip over each region
    poly: list = field(default_factory=list)   # whole gate poly, with its extensions

    @property
    def finger_w(self):
        return self.diff.height()

    @property
    def l(self):
        return self.gates[0].width()


def min_sd(device):
    """Narrowest source or drain region that holds a contact column."""
    return R["licon.1"] + 2 * R["licon.11"]


def check_finger(device, finger_w, l):
    if l < device.min_l:
        raise ValueError(
            f"L {l / 1000:.3f} um is under the {device.name} minimum of {device.min_l / 1000:.3f} um")
    if l > device.max_l:
        raise ValueError(
            f"L {l / 1000:.3f} um is over {device.max_l / 1000:.3f} um, the longest gate that the "
            f"{device.name} models cover")
    if finger_w < device.min_w:
        raise ValueError(
            f"finger width {finger_w / 1000:.3f} um is under the {device.name} minimum "
            f"of {device.min_w / 1000:.3f} um")
    if finger_w > device.max_w:
        raise ValueError(
            f"finger width {finger_w / 1000:.3f} um is over {device.max_w / 1000:.3f} um, the widest "
            f"finger that the {device.name} models cover")
    if finger_w % tech.GRID or l % tech.GRID:
        raise ValueError("finger width and L must lie on the 5 nm grid")


def mos_row(cell, device, finger_w, l, fingers, x0, y0, sd, metal_w, ext_bottom, ext_top):
    """Draw one row of fingers sharing diffusion.

    The row starts at (x0, y0) with a source or drain region of width sd and
    alternates gate and region. Each region gets a licon column, an li strip,
    an mcon column and a met1 strip of width metal_w. Gates extend ext_bottom
    below and ext_top above the diffusion.
    """
    check_finger(device, finger_w, l)
    if sd < min_sd(device):
        raise ValueError(f"source/drain region {sd} nm is narrower than {min_sd(device)} nm")
    if min(ext_bottom, ext_top) < R["poly.8"]:
        raise ValueError("gate extension under the poly.8 endcap")
    pitch = l + sd
    length = fingers * pitch + sd
    diff = draw.box(cell, "diff", x0, y0, x0 + length, y0 + finger_w)
    draw.put(cell, device.implant, draw.grow(diff, R["psd.5a"]))
    for mark in device.marks:
        enclosure = R["hvi.4"] if mark in ("hvi", "lvid") else R["lvtn.4b"]
        draw.put(cell, mark, kdb.Box(diff.left - enclosure, diff.bottom - ext_bottom - enclosure,
                                     diff.right + enclosure, diff.top + ext_top + enclosure))

    gates, poly, strips, metal = [], [], [], []
    for index in range(fingers):
        gx = x0 + sd + index * pitch
        poly.append(draw.box(cell, "poly", gx, y0 - ext_bottom, gx + l, y0 + finger_w + ext_top))
        gates.append(kdb.Box(gx, y0, gx + l, y0 + finger_w))
    for index in range(fingers + 1):
        sx = x0 + index * pitch
        region = kdb.Box(sx, y0, sx + sd, y0 + finger_w)
        strips.append(region)
        metal.append(sd_contacts(cell, region, metal_w))
    return Row(device, diff, gates, strips, metal, poly)


def sd_contacts(cell, region, metal_w):
    """Contact columns, li and met1 over one source or drain region."""
    size = R["licon.1"]
    cx = (region.left + region.right) // 2
    cx = tech.snap_down(cx - size // 2)
    ys = draw.cut_positions(region.bottom + R["licon.5c"], region.top - R["licon.5c"],
                            size, R["licon.2"])
    # a licon on p-diff is 585 ohm in the kit's extraction, so a wide region
    # takes as many contact columns as fit clear of the gates
    xs = draw.cut_positions(region.left + R["licon.11"], region.right - R["licon.11"],
                            size, R["licon.2"])
    for x in xs:
        for y in ys:
            draw.box(cell, "licon", x, y, x + size, y + size)
    li = draw.box(cell, "li", xs[0], ys[0] - R["li.5"], xs[-1] + size, ys[-1] + size + R["li.5"])
    mcon = R["ct.1"]
    mys = draw.cut_positions(li.bottom, li.top, mcon, R["ct.2"])
    for y in mys:
        draw.box(cell, "mcon", cx, y, cx + mcon, y + mcon)
    metal_w = max(metal_w, mcon + 2 * R["m1.4"])
    mx = tech.snap_down(cx + size // 2 - metal_w // 2)
    return draw.box(cell, "met1", mx, mys[0] - R["m1.5"], mx + metal_w, mys[-1] + mcon + R["m1.5"])


def poly_pad(cell, gate, y, up=True):
    """A poly contact on a gate's extension, from y away from the diffusion.

    Draws poly, licon, npc and an li pad; returns the li pad. The pad is as
    wide as the gate or, when the gate is narrower, widened to hold the licon.
    """
    size = R["licon.1"]
    height = size + 2 * R["licon.8a"]
    width = max(gate.width(), size + 2 * R["licon.8"])
    cx = (gate.left + gate.right) // 2
    left = tech.snap_down(cx - width // 2)
    y0, y1 = (y, y + height) if up else (y - height, y)
    draw.box(cell, "poly", left, y0, left + width, y1)
    draw.box(cell, "poly", gate.left, min(y0, gate.bottom), gate.right, max(y1, gate.top))
    lx = tech.snap_down(cx - size // 2)
    ly = y0 + R["licon.8a"]
    cut = draw.box(cell, "licon", lx, ly, lx + size, ly + size)
    draw.put(cell, "npc", draw.grow(cut, R["licon.15"]))
    return draw.box(cell, "li", lx, y0, lx + size, y1)


def gate_bar(cell, gates, y, metal=True):
    """Join gates with a poly bar at y, contacted along its length.

    Draws poly, licons, npc, an li bar and, when metal is set, an met1 bar.
    Returns the topmost conductor drawn.
    """
    size = R["licon.1"]
    height = size + 2 * R["licon.8a"]
    left = min(g.left for g in gates)
    right = max(g.right for g in gates)
    short = size + 2 * R["licon.8a"] - (right - left)
    if short > 0:
        left -= tech.snap_up(short // 2)
        right += tech.snap_up(short - short // 2)
    for gate in gates:
        draw.box(cell, "poly", gate.left, min(gate.bottom, y), gate.right, max(gate.top, y + height))
    bar = draw.box(cell, "poly", left, y, right, y + height)
    ly = y + R["licon.8a"]
    xs = draw.cut_positions(left + R["licon.8a"], right - R["licon.8a"], size, R["licon.2"])
    for x in xs:
        draw.box(cell, "licon", x, ly, x + size, ly + size)
    draw.box(cell, "npc", xs[0] - R["licon.15"], ly - R["licon.15"],
             xs[-1] + size + R["licon.15"], ly + size + R["licon.15"])
    li = draw.box(cell, "li", left, y, right, y + height)
    if not metal:
        return li
    mcon = R["ct.1"]
    my = y + (height - mcon) // 2
    my = tech.snap_down(my)
    for x in draw.cut_positions(left + R["m1.5"], right - R["m1.5"], mcon, R["ct.2"]):
        draw.box(cell, "mcon", x, my, x + mcon, my + mcon)
    return draw.box(cell, "met1", left, y, right, y + height)


@dataclass
class Ring:
    kind: str           # "n" for an n-tap ring in n-well, "p" for a p-tap ring
    outer: kdb.Box
    inner: kdb.Box
    metal: kdb.Box      # met1 ring outline (outer edge)


RING_WIDTH = R["licon.1"] + 2 * R["licon.7"]


def tap_ring(cell, kind, inner, width=RING_WIDTH):
    """A closed tap ring whose inside edge is the box inner.

    Tap, implant, licon, li, mcon and met1 all run closed around the box.
    An n-tap ring also gets an n-well over itself and everything inside it.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"ring kind {kind!r} is neither 'n' nor 'p'")
    if width < RING_WIDTH:
        raise ValueError(f"ring width {width} nm is under {RING_WIDTH} nm")
    outer = draw.grow(inner, width)
    implant = "nsdm" if kind == "n" else "psdm"
    sides = [
        kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        kdb.Box(outer.left, inner.top, outer.right, outer.top),
        kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        draw.put(cell, "tap", side)
        draw.put(cell, "li", side)
        draw.put(cell, "met1", side)
    implant_outer = draw.grow(outer, R["nsd.5b"])
    implant_inner = draw.grow(inner, -R["nsd.5b"])
    for side in (
        kdb.Box(implant_outer.left, implant_outer.bottom, implant_outer.right, implant_inner.bottom),
        kdb.Box(implant_outer.left, implant_inner.top, implant_outer.right, implant_outer.top),
        kdb.Box(implant_outer.left, implant_inner.bottom, implant_inner.left, implant_inner.top),
        kdb.Box(implant_inner.right, implant_inner.bottom, implant_outer.right, implant_inner.top),
    ):
        draw.put(cell, implant, side)
    size = R["licon.1"]
    # licon and mcon runs: full length on the bottom and top, shortened on the sides
    # so that no cut of a side comes closer than the cut spacing to a corner cut
    inset = (width - size) // 2
    for cut, space in (("licon", R["licon.2"]), ("mcon", R["ct.2"])):
        band_x = (outer.left + inset, outer.right - inset)
        for yb in (outer.bottom + inset, inner.top + inset):
            for x in draw.cut_positions(band_x[0], band_x[1], size, space):
                draw.box(cell, cut, x, yb, x + size, yb + size)
        low = outer.bottom + inset + size + space
        high = outer.top - inset - size - space
        for xb in (outer.left + inset, inner.right + inset):
            for y in draw.cut_positions(low, high, size, space):
                draw.box(cell, cut, xb, y, xb + size, y + size)
    if kind == "n":
        draw.put(cell, "nwell", draw.grow(outer, R["difftap.10"]))
    return Ring(kind, outer, inner, outer)
