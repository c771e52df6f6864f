"""MOS finger stacks and gate contacts: the base of every primitive."""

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


def check_greatest(what, value, greatest, unit="nm"):
    """Refuse a size past the greatest of its generator's range, where no cell has been signed off."""
    if value <= greatest:
        return
    if unit == "nm":
        text = f"{value / 1000:.3f} um is over {greatest / 1000:.3f} um"
    else:
        text = f"{value}{unit} is over {greatest}{unit}"
    raise ValueError(f"{what} {text}, the greatest of the generator's range, past which no "
                     "cell has been signed off")


def mos_row(cell, device, finger_w, l, fingers, x0, y0, sd, metal_w, ext_bottom, ext_top):
    """Draw one row of fingers sharing diffusion.

    The row starts at (x0, y0) with a source or drain region of width sd and
    alternates gate and region. Each region gets a licon column, an li strip,
    an mcon column and a met1 strip of width metal_w, or only the li strip when
    metal_w is None. Gates extend ext_bottom below and ext_top above the
    diffusion.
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
    """Contact columns, li and met1 over one source or drain region.

    With metal_w None only licon and li are drawn, and the li is returned.
    """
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
    if metal_w is None:
        return li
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


# plain wired row, nm
WIRED_SD = 500
WIRED_STRIP = 320        # met1 over each region, holds a via1
WIRED_GAP = 300          # diffusion to the source bar, gate bar to the drain bar
WIRED_BAR = 400


@dataclass
class Wired:
    row: Row
    ports: dict          # port name -> (metal, shape)


def wired_row(cell, device, finger_w, l, fingers, x0, y0):
    """One device of an even number of fingers, wired out to S, G and D bars.

    Sources drop on met1 to a bar below the row, the gates meet on a poly, li
    and met1 bar above it, and the drains rise on met2 over that bar to a
    met2 bar above.
    """
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a wired row needs an even number of fingers, at least 2, not {fingers}")
    row = mos_row(cell, device, finger_w, l, fingers, x0, y0, WIRED_SD, WIRED_STRIP,
                  ext_bottom=R["poly.8"], ext_top=R["poly.8"])
    sources = row.metal[0::2]
    drains = row.metal[1::2]

    s_top = y0 - WIRED_GAP
    s_bar = draw.box(cell, "met1", sources[0].left, s_top - WIRED_BAR, sources[-1].right, s_top)
    for strip in sources:
        draw.box(cell, "met1", strip.left, s_bar.top - 10, strip.right, strip.top)

    gate_y = y0 + finger_w + WIRED_GAP
    g_bar = gate_bar(cell, row.gates, gate_y)

    d_bottom = g_bar.top + WIRED_GAP
    d_bar = draw.box(cell, "met2", drains[0].left, d_bottom, drains[-1].right, d_bottom + WIRED_BAR)
    for strip in drains:
        draw.via_stack(cell, strip, "met1", "met2")
        draw.box(cell, "met2", strip.left, strip.bottom, strip.right, d_bar.bottom + 10)
    return Wired(row, {"S": ("met1", s_bar), "G": ("met1", g_bar), "D": ("met2", d_bar)})


# precision poly resistor
HEAD = tech.RULES["licon.1c"] + tech.RULES["licon.8a"]   # poly beyond the body at each end


@dataclass
class Resistor:
    """One drawn segment of the kit's precision poly resistor."""

    body: kdb.Box            # the poly_res marker, whose length LVS reads as l
    poly: kdb.Box            # body and both heads
    heads: tuple             # met1 pad of the bottom head, then of the top head

    @property
    def w(self):
        return self.body.width()

    @property
    def l(self):
        return self.body.height()


def check_resistor(width, l):
    tech.resistor_model(width)
    if l < tech.RESISTOR_MIN_L:
        raise ValueError(
            f"resistor length {l / 1000:.3f} um is under {tech.RESISTOR_MIN_L / 1000:.3f} um, the "
            f"shortest body that the {tech.RESISTOR_MODEL} model covers")
    if l % tech.GRID:
        raise ValueError(f"resistor length {l} nm is off the {tech.GRID} nm grid")


def poly_resistor(cell, width, l, x0, y0):
    """A vertical segment whose body runs from (x0, y0) up by l, with a contacted head at each end.

    Each head holds licon slots that start at the body's edge, as the kit's own
    device does, under li and a column of mcons to a met1 pad. The urpm and
    npc over a group of segments are drawn by resistor_marks.
    """
    check_resistor(width, l)
    body = draw.box(cell, "poly_res", x0, y0, x0 + width, y0 + l)
    poly = draw.box(cell, "poly", x0, y0 - HEAD, x0 + width, y0 + l + HEAD)
    slot = R["licon.1b"]
    xs = draw.cut_positions(x0 + R["licon.8a"], x0 + width - R["licon.8a"], slot,
                            tech.RESISTOR_SLOT_SPACE)
    pads = []
    for edge, outward in ((y0, -1), (y0 + l, 1)):
        # the slots start at the body's edge, and li and met1 reach li.5 into the body
        for x in xs:
            draw.box(cell, "licon", x, edge, x + slot, edge + outward * R["licon.1c"])
        li = draw.box(cell, "li", x0, edge - outward * R["li.5"], x0 + width, edge + outward * HEAD)
        mcon = R["ct.1"]
        for x in draw.cut_positions(li.left + R["m1.4"], li.right - R["m1.4"], mcon, R["ct.2"]):
            for y in draw.cut_positions(li.bottom + R["m1.5"], li.top - R["m1.5"], mcon, R["ct.2"]):
                draw.box(cell, "mcon", x, y, x + mcon, y + mcon)
        pads.append(draw.put(cell, "met1", li))
    return Resistor(body, poly, tuple(pads))


def resistor_marks(cell, extent):
    """Urpm and npc over a group of resistor segments whose poly spans extent.

    The urpm is widened about its centre to rpm.1a where the group is narrower.
    """
    urpm = draw.grow(extent, R["rpm.3"])
    short = R["rpm.1a"] - urpm.width()
    if short > 0:
        urpm = kdb.Box(urpm.left - tech.snap_up(short // 2), urpm.bottom,
                       urpm.right + tech.snap_up(short - short // 2), urpm.top)
    draw.put(cell, "urpm", urpm)
    draw.put(cell, "npc", draw.grow(extent, R["rpm.5"]))
    return urpm
