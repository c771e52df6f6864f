"""Rows of off devices that give the outer rows of an array the same neighbours as the inner ones.

Gate, source, drain and body of every dummy sit on one rail, the body net of
the array, so the devices stay off and LVS drops them as shorted. A row is
drawn in poly, diffusion and li only, so an array's met1 and met2 tracks may
cross it.
"""

from dataclasses import dataclass

import klayout.db as kdb

from .. import devices, draw, schematic, tech
from . import guard_ring

R = tech.RULES

BAR = R["licon.1"] + 2 * R["licon.8a"]     # height of the poly and li gate bar
BAR_GAP = 250                              # diffusion to the gate bar
OUTWARD = ("down", "up")


@dataclass
class DummyRow:
    diff: kdb.Box
    gates: list
    rail: kdb.Box        # li gate bar, which every region's li also reaches

    @property
    def extent(self):
        """Everything the row draws, its gate bar and poly endcaps included."""
        return self.diff + self.rail + kdb.Box(self.diff.left, self.diff.bottom - R["poly.8"],
                                               self.diff.right, self.diff.top + R["poly.8"])


def height(finger_w):
    """Diffusion, gate gap and gate bar of one row."""
    return finger_w + BAR_GAP + BAR


def row(cell, device, finger_w, l, fingers, x0, y0, sd, outward):
    """One row of off devices, its diffusion from y0 to y0 + finger_w.

    The row starts at x0 with a region of width sd, so passing an array's own
    x0, sd, L and finger count continues its poly pitch. The gate bar lies on
    the side named by outward ("down" or "up"), away from the array.
    """
    if outward not in OUTWARD:
        raise ValueError(f"outward must be 'down' or 'up', not {outward!r}")
    if fingers < 1:
        raise ValueError(f"a dummy row needs at least one finger, not {fingers}")
    down = outward == "down"
    built = devices.mos_row(cell, device, finger_w, l, fingers, x0, y0, sd, None,
                            ext_bottom=R["poly.8"], ext_top=R["poly.8"])
    bar_y = y0 - BAR_GAP - BAR if down else y0 + finger_w + BAR_GAP
    bar = devices.gate_bar(cell, built.gates, bar_y, metal=False)
    # the end regions lie beyond the bar, so the li rail spans the whole row
    ends = built.metal[0] + built.metal[-1]
    rail = draw.box(cell, "li", min(ends.left, bar.left), bar.bottom, max(ends.right, bar.right), bar.top)
    for li in built.metal:
        if down:
            draw.box(cell, "li", li.left, rail.bottom, li.right, li.bottom + 10)
        else:
            draw.box(cell, "li", li.left, li.top - 10, li.right, rail.top)
    return DummyRow(built.diff, built.gates, rail)


def bridge(cell, device, dummy, diff):
    """Implant and threshold marks over the gap between a dummy row and the array's diffusion.

    A gap narrower than the implant or mark spacing (nsdm.1, lvtn.2) would
    otherwise leave two edges too close, so both are drawn across it.
    """
    low, high = sorted((dummy.diff, diff), key=lambda box: box.bottom)
    for layer in (device.implant,) + device.marks:
        enclosure = R["hvi.4"] if layer in ("hvi", "lvid") else (
            R["lvtn.4b"] if layer in device.marks else R["nsd.5a"])
        left = min(dummy.diff.left, diff.left) - enclosure
        right = max(dummy.diff.right, diff.right) + enclosure
        draw.box(cell, layer, left, low.top, right, high.bottom)


def tie(cell, dummy, ring_inner):
    """Run the row's li rail out to the inside edge of the ring, on the rail's side."""
    rail = dummy.rail
    if rail.bottom < dummy.diff.bottom:
        draw.box(cell, "li", rail.left, ring_inner.bottom, rail.right, rail.bottom + 10)
    else:
        draw.box(cell, "li", rail.left, rail.top - 10, rail.right, ring_inner.top)


# greatest of the range, nm
GREATEST = {"l": 4000, "finger_w": 10000, "dummy_w": 4000, "fingers": 16, "gap": 2000}


@dataclass(frozen=True)
class Params:
    """Dummy rows above and below one wired device, inside a ring."""

    name: str = "dummy_row"
    device: str = "nfet_01v8"
    finger_w: int = 2000      # the wired device
    l: int = 500
    fingers: int = 4
    dummy_w: int = 1000
    gap: int = guard_ring.CLEARANCE

    def check(self):
        dev = tech.device(self.device)
        devices.check_finger(dev, self.finger_w, self.l)
        devices.check_finger(dev, self.dummy_w, self.l)
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError(f"the wired device needs an even number of fingers, at least 2, "
                             f"not {self.fingers}")
        if self.gap % tech.GRID:
            raise ValueError(f"gap {self.gap} nm is off the {tech.GRID} nm grid")
        if self.gap < guard_ring.CLEARANCE:
            raise ValueError(f"gap {self.gap} nm between the device and its dummy rows is under "
                             f"{guard_ring.CLEARANCE} nm, the li, metal and tap clearance")
        devices.check_greatest("L", self.l, GREATEST["l"])
        devices.check_greatest("finger width", self.finger_w, GREATEST["finger_w"])
        devices.check_greatest("dummy finger width", self.dummy_w, GREATEST["dummy_w"])
        devices.check_greatest("fingers", self.fingers, GREATEST["fingers"], unit="")
        devices.check_greatest("gap", self.gap, GREATEST["gap"])
        return dev


def layout(params):
    dev = params.check()
    drawn, wired = guard_ring.wired_cell(params, dev)
    cell = drawn.cell

    # dummies continue the device's poly pitch, one row under it and one over it
    content = guard_ring.content_box(cell)
    fingers = params.fingers + 2
    x0 = -(params.l + devices.WIRED_SD)
    lower_y = content.bottom - params.gap - R["poly.8"] - params.dummy_w
    lower = row(cell, dev, params.dummy_w, params.l, fingers, x0, lower_y, devices.WIRED_SD, "down")
    upper_y = content.top + params.gap + R["poly.8"]
    upper = row(cell, dev, params.dummy_w, params.l, fingers, x0, upper_y, devices.WIRED_SD, "up")
    drawn.gates["dummy"] = lower.gates + upper.gates

    ring = guard_ring.around(cell, guard_ring.BODY_RING[dev.polarity])
    for dummy in (lower, upper):
        tie(cell, dummy, ring.inner)
    guard_ring.label_wired(cell, wired, ring)
    return drawn


def schematic_module(params):
    dev = params.check()
    module = guard_ring.wired_module(params.name, dev, params.finger_w, params.l, params.fingers)
    for side in ("lower", "upper"):
        for index in range(params.fingers + 2):
            dummy = schematic.mos(dev, params.dummy_w, params.l)
            module.add(dummy(d=module.B, g=module.B, s=module.B, b=module.B), name=f"dummy_{side}{index}")
    return module
