"""Segmented pass-device array, one row of fingers a segment, each segment cut at its own via2 bank."""

import math
from dataclasses import dataclass

import hdl21 as h
import klayout.db as kdb

from .. import devices, draw, schematic, tech

R = tech.RULES
MIN_FINGER_W = 5000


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
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError(
                f"fingers per segment must be even and at least 2, not {self.fingers}, "
                "so that every row starts and ends on a source beside its dummies")
        if self.segments < 1:
            raise ValueError(f"segments must be at least 1, not {self.segments}")
        if not self.load_ma > 0:
            raise ValueError(f"load current must be positive, not {self.load_ma} mA")
        return dev

    @property
    def total_w(self):
        return self.finger_w * self.fingers * self.segments


def width_for(ma, metal):
    """Width in nm that carries ma on metal, on a 10 nm step."""
    return int(math.ceil(ma / tech.CURRENT_MA_PER_UM[metal] * 100)) * 10


# floorplan constants, nm
SD = 700                 # source and drain region width
STRIP_M1 = 560           # met1 over each region
BAR_GAP = 200            # diffusion to the VIN bar top
GATE_BAR_UP = 250        # diffusion top to the gate bar
EDGE = 400               # ring to spines, spines to the array
GATE_SPINE = 500
MIN_BAR = 1400           # VIN bar, room for the dummy gate contacts
MIN_STRAP = 600          # segment strap, room for a via2 bank two cuts high
MIN_SPINE = 1000         # met3 spines, room for via banks three cuts wide


def layout(params):
    dev = params.check()
    seg_ma = params.load_ma / params.segments
    finger_ma = params.load_ma / (params.segments * params.fingers)
    strip_ma = 2 * finger_ma
    if width_for(strip_ma, "met1") > STRIP_M1:
        raise ValueError(f"{strip_ma:.2f} mA per region needs more met1 than {STRIP_M1} nm")
    # a light load still needs straps and spines that hold their via banks
    vin_bar = max(MIN_BAR, width_for(seg_ma, "met1"))
    strap = max(MIN_STRAP, width_for(seg_ma, "met2"))
    spine = max(MIN_SPINE, width_for(params.load_ma, "met3"))
    row_pitch = params.finger_w + GATE_BAR_UP + 330 + 140 + BAR_GAP + vin_bar + 140

    lay = draw.new_layout()
    cell = lay.create_cell(params.name)

    xi0, yi0 = 0, 0
    gate_x0 = xi0 + EDGE
    vin_x0 = gate_x0 + GATE_SPINE + 300
    array_x0 = vin_x0 + spine + EDGE
    fingers = params.fingers + 2
    row_len = fingers * (params.l + SD) + SD
    array_x1 = array_x0 + row_len
    vout_x0 = array_x1 + EDGE
    xi1 = vout_x0 + spine + EDGE

    first_d0 = yi0 + EDGE + vin_bar + BAR_GAP
    drawn = draw.Drawn(lay, cell)
    rows = []
    for segment in range(params.segments):
        d0 = first_d0 + segment * row_pitch
        rows.append(draw_row(cell, dev, params, array_x0, d0, vin_bar, strap,
                             xi0, xi1, gate_x0, vin_x0, spine, vout_x0))
        gates = rows[-1]["row"].gates
        drawn.gates[f"seg{segment}"] = gates[1:-1]
        drawn.gates.setdefault("dummy", []).extend([gates[0], gates[-1]])
        drawn.straps.append(rows[-1]["strap"])
    yi1 = rows[-1]["strap"].top + EDGE

    spine_y0, spine_y1 = yi0 + EDGE, yi1 - EDGE
    gate_spine = draw.box(cell, "met2", gate_x0, spine_y0, gate_x0 + GATE_SPINE, spine_y1)
    vin_spine = draw.box(cell, "met3", vin_x0, spine_y0, vin_x0 + spine, spine_y1)
    vout_spine = draw.box(cell, "met3", vout_x0, spine_y0, vout_x0 + spine, spine_y1)

    inner = kdb.Box(xi0, yi0, xi1, yi1)
    devices.tap_ring(cell, "n", inner)

    tab = 1000
    draw.label(cell, "met3", "VIN", kdb.Box(vin_x0, spine_y1 - tab, vin_x0 + spine, spine_y1))
    draw.label(cell, "met3", "VOUT", kdb.Box(vout_x0, spine_y1 - tab, vout_x0 + spine, spine_y1))
    draw.label(cell, "met2", "G", kdb.Box(gate_x0, spine_y1 - tab, gate_x0 + GATE_SPINE, spine_y1))
    return drawn


def draw_row(cell, dev, params, x0, d0, vin_bar, strap, xi0, xi1, gate_x0, vin_x0, spine, vout_x0):
    fingers = params.fingers + 2
    d1 = d0 + params.finger_w
    bar_top = d0 - BAR_GAP
    bar = draw.box(cell, "met1", xi0, bar_top - vin_bar, xi1, bar_top)
    # dummy gates reach down for their VIN contact; active gates stop at poly.8
    row = devices.mos_row(cell, dev, params.finger_w, params.l, fingers, x0, d0, SD, STRIP_M1,
                          ext_bottom=R["poly.8"], ext_top=R["poly.8"])
    dummies = [row.gates[0], row.gates[-1]]
    active = row.gates[1:-1]
    for gate in dummies:
        pad = devices.poly_pad(cell, gate, bar_top, up=False)
        mcon_y = pad.bottom + R["licon.8a"]
        draw.box(cell, "mcon", pad.left, mcon_y, pad.left + R["ct.1"], mcon_y + R["ct.1"])

    # regions 0 and last lie outside the dummies; regions 1, 3, ... are sources
    for index, metal in enumerate(row.metal):
        inner = index - 1
        is_drain = 1 <= index <= fingers - 1 and inner % 2 == 1
        if is_drain:
            draw.via_stack(cell, metal, "met1", "met2")
        else:
            draw.box(cell, "met1", metal.left, bar_top - 10, metal.right, metal.bottom + 10)

    gate_y = d1 + GATE_BAR_UP
    gate_bar = devices.gate_bar(cell, active, gate_y)
    draw.box(cell, "met1", gate_x0, gate_bar.bottom, gate_bar.left, gate_bar.top)
    draw.via_stack(cell, kdb.Box(gate_x0, gate_bar.bottom, gate_x0 + GATE_SPINE, gate_bar.top),
                   "met1", "met2")

    strap_box = draw.box(cell, "met2", row.metal[2].left, gate_y, vout_x0 + spine, gate_y + strap)
    for index in range(2, fingers, 2):
        metal = row.metal[index]
        draw.box(cell, "met2", metal.left, metal.top - 10, metal.right, strap_box.bottom + 10)
    draw.via_stack(cell, kdb.Box(vout_x0, strap_box.bottom, vout_x0 + spine, strap_box.top),
                   "met2", "met3")
    draw.via_stack(cell, kdb.Box(vin_x0, bar.bottom, vin_x0 + spine, bar.top), "met1", "met3")
    return {"row": row, "bar": bar, "strap": strap_box}


def schematic_module(params):
    dev = params.check()
    module = h.Module(name=params.name)
    module.VIN = h.Port()
    module.VOUT = h.Port()
    module.G = h.Port()
    for segment in range(params.segments):
        device = schematic.mos(dev, params.finger_w, params.l, nf=params.fingers)
        module.add(device(d=module.VOUT, g=module.G, s=module.VIN, b=module.VIN), name=f"seg{segment}")
        for end in ("l", "r"):
            dummy = schematic.mos(dev, params.finger_w, params.l)
            module.add(dummy(d=module.VIN, g=module.VIN, s=module.VIN, b=module.VIN),
                       name=f"dummy{segment}{end}")
    return module
