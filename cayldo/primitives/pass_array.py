"""Segmented pass-device array in one row of shared diffusion.

The segments lie side by side in the row. Each segment's drains meet on a
met2 strap of its own, which reaches the VOUT bus through one via2 bank, so a
segment is cut by removing that bank.
"""

import math
from dataclasses import dataclass

import hdl21 as h
import klayout.db as kdb

from .. import devices, draw, schematic, tech
from . import guard_ring

R = tech.RULES
MIN_FINGER_W = 5000
# greatest of the range, nm and mA
GREATEST = {"l": 1000, "finger_w": 20000, "fingers": 12, "segments": 12, "load_ma": 20.0}

# floorplan, nm
SD = 620                 # source and drain region, two contact columns
DRAIN_M1 = 320           # met1 over a drain, one via1 column with its end enclosure
MIN_DRAIN = 560          # drain met2 at a light load
SIDE = 300               # ring to the row ends
BAR_GAP = 200            # VIN bar top to the diffusion
GATE_BAR_UP = 250        # diffusion top to the gate bar
GATE_BAR = R["licon.1"] + 2 * R["licon.8a"]
TOP_GAP = 300            # gate bar to the ring
MIN_BAR = 700            # VIN bar, holds the dummy gate contacts and a via stack
MIN_STRAP = 600          # segment strap, holds its via2 bank
MIN_BUS = 1000
BUS_GAP = R["m3.3cd"]
PIN = 1000


def width_for(ma, metal):
    """Width in nm that carries ma on metal, on a 10 nm step."""
    return int(math.ceil(ma / tech.CURRENT_MA_PER_UM[metal] * 100)) * 10


def widest_source(l):
    """Widest source met1 that keeps its spacing to the drain met1 on both sides."""
    return 2 * (l + SD) - DRAIN_M1 - 2 * R["m1.2"]


def widest_drain(l):
    """Widest drain met2, with the sources' met2 left out where it won't fit."""
    return 2 * (l + SD) - R["m2.2"]


def strip_limit(l):
    """Largest region current, mA, that both strips of a region carry."""
    return min(widest_source(l) / 1000 * tech.CURRENT_MA_PER_UM["met1"],
               widest_drain(l) / 1000 * tech.CURRENT_MA_PER_UM["met2"])


@dataclass(frozen=True)
class Params:
    name: str = "pass_array"
    device: str = "pfet_01v8_lvt"
    l: int = 350
    finger_w: int = 7000
    fingers: int = 6          # per segment
    segments: int = 6
    load_ma: float = 5.0      # full load current that the metal carries

    def check(self):
        dev = tech.device(self.device)
        if dev.polarity != "p":
            raise ValueError(f"pass_array draws p-channel devices, not {self.device}")
        if self.finger_w < MIN_FINGER_W:
            raise ValueError(
                f"finger width {self.finger_w / 1000:.3f} um is under 5 um; narrow "
                "pfet_01v8_lvt fingers leak about twice as much for the same width")
        devices.check_finger(dev, self.finger_w, self.l)
        devices.check_greatest("L", self.l, GREATEST["l"])
        devices.check_greatest("finger width", self.finger_w, GREATEST["finger_w"])
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError(
                f"fingers per segment must be even and at least 2, not {self.fingers}, "
                "so that every segment starts and ends on a source")
        if self.segments < 1:
            raise ValueError(f"segments must be at least 1, not {self.segments}")
        if not self.load_ma > 0:
            raise ValueError(f"load current must be positive, not {self.load_ma} mA")
        devices.check_greatest("fingers per segment", self.fingers, GREATEST["fingers"], unit="")
        devices.check_greatest("segments", self.segments, GREATEST["segments"], unit="")
        devices.check_greatest("load current", self.load_ma, GREATEST["load_ma"], unit=" mA")
        carried = strip_limit(self.l)
        if self.region_ma > carried:
            least = math.ceil(2 * self.load_ma / carried)
            least += least % 2
            raise ValueError(
                f"{self.load_ma} mA over {self.total_fingers} fingers puts {self.region_ma:.2f} mA "
                f"on each source and drain strip, more than the {carried:.2f} mA that the widest "
                f"strip between its neighbours carries; raise fingers times segments to at least "
                f"{least}, or lower load_ma")
        return dev

    @property
    def total_fingers(self):
        return self.fingers * self.segments

    @property
    def total_w(self):
        return self.finger_w * self.total_fingers

    @property
    def region_ma(self):
        """Current of one source or drain region, which serves two fingers."""
        return 2 * self.load_ma / self.total_fingers


def layout(params):
    dev = params.check()
    pitch = params.l + SD
    fingers = params.total_fingers + 2
    row_len = fingers * pitch + SD
    source_w = widest_source(params.l)
    drain_w = max(MIN_DRAIN, width_for(params.region_ma, "met2"))
    # each inner source also reaches the VIN bus through its own via stack,
    # where the drain strips leave room for a via2 column beside them
    tap_w = min(source_w, 2 * pitch - drain_w - 2 * R["m2.2"])
    least_tap = R["via2.1a"] + 2 * R["via2.5"]
    # bar and straps carry one region's current sideways, since every source
    # and drain strip lands on its own run of vias up to the buses
    bar_h = max(MIN_BAR, width_for(params.region_ma, "met1"))
    strap_h = max(MIN_STRAP, width_for(params.region_ma, "met2"))
    bus_w = max(MIN_BUS, width_for(params.load_ma, "met3"))

    xi0, yi0 = 0, 0
    x0 = xi0 + SIDE
    xi1 = x0 + row_len + SIDE
    bar_top = yi0 + bar_h
    d0 = bar_top + BAR_GAP
    d1 = d0 + params.finger_w
    gate_y = d1 + GATE_BAR_UP

    # the VIN bus runs along the bottom over the bar, the VOUT bus along the top
    # over the straps; a heavy load pushes the straps and the top edge up
    vin_least = yi0 + max(bar_h, bus_w)
    strap_y = max(d1, vin_least + BUS_GAP)
    yi1 = max(gate_y + GATE_BAR + TOP_GAP, strap_y + strap_h, vin_least + BUS_GAP + bus_w)
    vout_most = min(strap_y, yi1 - bus_w)
    vin_top = max(vin_least, tech.snap_down((vin_least + vout_most) // 2 - BUS_GAP // 2))
    vout_bottom = vin_top + BUS_GAP

    lay = draw.new_layout()
    cell = lay.create_cell(params.name)
    drawn = draw.Drawn(lay, cell)

    # fingers, dummies at both row ends
    row = devices.mos_row(cell, dev, params.finger_w, params.l, fingers, x0, d0, SD, DRAIN_M1,
                          ext_bottom=R["poly.8"], ext_top=R["poly.8"])
    dummies = [row.gates[0], row.gates[-1]]
    active = row.gates[1:-1]
    drawn.gates["dummy"] = dummies
    for gate in dummies:
        pad = devices.poly_pad(cell, gate, bar_top, up=False)
        mcon_y = pad.bottom + R["licon.8a"]
        draw.box(cell, "mcon", pad.left, mcon_y, pad.left + R["ct.1"], mcon_y + R["ct.1"])

    # VIN bar on the ring, sources down to it
    draw.box(cell, "met1", xi0, yi0, xi1, bar_top)
    outer = [(index, row.metal[index].width()) for index in (0, fingers)]
    for index, width in outer + [(index, source_w) for index in range(1, fingers, 2)]:
        metal = row.metal[index]
        left = tech.snap_down((metal.left + metal.right) // 2 - width // 2)
        draw.box(cell, "met1", left, bar_top - 10, left + width, metal.top)
    first, last = row.metal[1], row.metal[-2]
    draw.via_stack(cell, kdb.Box((first.left + first.right) // 2, yi0,
                                 (last.left + last.right) // 2, bar_top), "met1", "met3")
    if tap_w >= least_tap:
        for index in range(1, fingers, 2):
            metal = row.metal[index]
            cx = (metal.left + metal.right) // 2
            left = tech.snap_down(cx - tap_w // 2)
            draw.via_stack(cell, kdb.Box(left, metal.bottom, left + tap_w, min(metal.top, vin_top)),
                           "met1", "met3")

    # drains up on met2, one strap and via2 bank a segment
    strap_top = strap_y + strap_h
    for segment in range(params.segments):
        start = segment * params.fingers
        drawn.gates[f"seg{segment}"] = active[start:start + params.fingers]
        strips = []
        for index in range(start + 2, start + params.fingers + 1, 2):
            metal = row.metal[index]
            draw.via_stack(cell, metal, "met1", "met2")
            cx = (metal.left + metal.right) // 2
            left = tech.snap_down(cx - drain_w // 2)
            strips.append(draw.box(cell, "met2", left, metal.bottom, left + drain_w, strap_y + 10))
        strap = draw.box(cell, "met2", strips[0].left, strap_y, strips[-1].right, strap_top)
        draw.via_stack(cell, strap, "met2", "met3")
        drawn.straps.append(strap)

    # gate bar over the active fingers, out to the G pad at the left end
    gate_bar = devices.gate_bar(cell, active, gate_y)
    pad = kdb.Box(x0, gate_bar.bottom, drawn.straps[0].left - 2 * R["m2.2"], gate_bar.top)
    draw.box(cell, "met1", pad.left, pad.bottom, gate_bar.left, pad.top)
    draw.via_stack(cell, pad, "met1", "met2")

    # buses, ring and pins
    vin_bus = draw.box(cell, "met3", xi0, yi0, xi1, vin_top)
    vout_bus = draw.box(cell, "met3", xi0, vout_bottom, xi1, yi1)
    guard_ring.ring(cell, "n", kdb.Box(xi0, yi0, xi1, yi1))
    cx = tech.snap_down((xi0 + xi1) // 2)
    draw.label(cell, "met3", "VIN", kdb.Box(cx - PIN // 2, vin_bus.bottom, cx + PIN // 2, vin_bus.top))
    draw.label(cell, "met3", "VOUT", kdb.Box(cx - PIN // 2, vout_bus.bottom, cx + PIN // 2, vout_bus.top))
    draw.label(cell, "met2", "G", pad)
    return drawn


def schematic_module(params):
    dev = params.check()
    module = h.Module(name=params.name)
    module.VIN = h.Port()
    module.VOUT = h.Port()
    module.G = h.Port()
    for segment in range(params.segments):
        device = schematic.mos(dev, params.finger_w, params.l, nf=params.fingers)
        module.add(device(d=module.VOUT, g=module.G, s=module.VIN, b=module.VIN), name=f"seg{segment}")
    for end in ("left", "right"):
        dummy = schematic.mos(dev, params.finger_w, params.l)
        module.add(dummy(d=module.VIN, g=module.VIN, s=module.VIN, b=module.VIN), name=f"dummy_{end}")
    return module
