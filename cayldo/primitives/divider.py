"""Resistive divider of equal precision poly units in one row about a common centroid.

Units of the upper arm (A, TOP to MID) and the lower arm (B, MID to BOT) are
interleaved in a pattern that reads the same from both ends, so both arms
share the centroid of the row. Each arm runs as a series chain from one end
of the row to the other, its links alternating between the channel above the
row and the channel below it.
"""

import functools
from dataclasses import dataclass

import hdl21 as h
import klayout.db as kdb

from .. import devices, draw, schematic, tech
from . import guard_ring

R = tech.RULES

# floorplan, nm
WIRE = 400                # met2 tracks
TRACK_PITCH = WIRE + 300
TRACK_GAP = 300           # head pad to the first track
PORTS = ("TOP", "MID", "BOT")


# greatest of the range, nm and units
GREATEST = {"unit_l": 100000, "arm_units": 32, "dummies": 4}


@dataclass(frozen=True)
class Params:
    name: str = "divider"
    w: int = 690              # one of the kit's resistor widths
    unit_l: int = 23780       # body of one unit
    upper: int = 8            # units from TOP to MID
    lower: int = 8            # units from MID to BOT
    dummies: int = 1          # dummy segments at each end of the row

    def check(self):
        devices.check_resistor(self.w, self.unit_l)
        for arm, count in (("upper", self.upper), ("lower", self.lower)):
            if count < 1:
                raise ValueError(f"the {arm} arm needs at least one unit, not {count}")
        if self.upper % 2 and self.lower % 2:
            raise ValueError(
                f"a ratio of {self.upper}:{self.lower} units has both counts odd, so no row of "
                "them reads the same from both ends and the arms cannot share a centroid")
        if self.dummies < 1:
            raise ValueError(f"dummies at each end of the row must be at least 1, not {self.dummies}")
        devices.check_greatest("unit length", self.unit_l, GREATEST["unit_l"])
        for arm, count in (("upper", self.upper), ("lower", self.lower)):
            devices.check_greatest(f"units of the {arm} arm", count, GREATEST["arm_units"], unit="")
        devices.check_greatest("dummies at each end", self.dummies, GREATEST["dummies"], unit="")

    @property
    def units(self):
        return self.upper + self.lower

    @property
    def pitch(self):
        return self.w + R["poly.9"]

    @property
    def squares(self):
        """Drawn squares of all units, bodies only."""
        return self.units * self.unit_l / self.w

    @property
    def pattern(self):
        """Arm of every unit from left to right, 'A' upper and 'B' lower."""
        self.check()
        half_a, half_b = self.upper // 2, self.lower // 2
        half = []
        for _ in range(half_a + half_b):
            placed_a, placed_b = half.count("A"), half.count("B")
            # the arm that is further behind its share goes next
            if placed_b >= half_b or (placed_a < half_a and
                                      (placed_a + 0.5) * half_b <= (placed_b + 0.5) * half_a):
                half.append("A")
            else:
                half.append("B")
        middle = ["A"] if self.upper % 2 else (["B"] if self.lower % 2 else [])
        return "".join(half + middle + half[::-1])


def chains(params):
    """Series order of each arm as (segment index, entry side, exit side), sides 'bottom' or 'top'."""
    pattern = params.pattern
    result = {}
    start = "top"
    for arm in "AB":
        units = [params.dummies + index for index, mark in enumerate(pattern) if mark == arm]
        links = []
        side = start
        for segment in units:
            other = "bottom" if side == "top" else "top"
            links.append((segment, side, other))
            side = other
        result[arm] = links
        # the lower arm starts on the side where the upper one ends, so MID stays in one channel
        start = side
    return result


def nets(params):
    """Every net's heads as {net: (side, [segment indices])}."""
    arms = chains(params)
    found = {}
    for arm, chain in arms.items():
        for index in range(len(chain) - 1):
            segment, _, side = chain[index]
            following = chain[index + 1][0]
            found[f"{arm}{index + 1}"] = (side, [segment, following])
    a_first, a_last = arms["A"][0], arms["A"][-1]
    b_first, b_last = arms["B"][0], arms["B"][-1]
    found["TOP"] = (a_first[1], [a_first[0]])
    found["MID"] = (a_last[2], [a_last[0], b_first[0]])
    found["BOT"] = (b_last[2], [b_last[0]])
    return found


def tracks(params):
    """Track number of every net in its channel, links nearest the row, each port on its own track."""
    last = params.dummies + params.units - 1
    assigned = {}
    for side in ("bottom", "top"):
        here = {net: heads for net, (where, heads) in nets(params).items() if where == side}
        ends = []                      # rightmost segment on each track
        links = sorted((net for net in here if net not in PORTS), key=lambda net: min(here[net]))
        for net in links:
            left = min(here[net])
            for number, right in enumerate(ends):
                if right < left:
                    ends[number] = max(here[net])
                    assigned[net] = number
                    break
            else:
                assigned[net] = len(ends)
                ends.append(max(here[net]))
        for net in (port for port in PORTS if port in here):
            assigned[net] = len(ends)
            ends.append(last)
    return assigned


def layout(params):
    params.check()
    lay = draw.new_layout()
    cell = lay.create_cell(params.name)
    drawn = draw.Drawn(lay, cell)

    # the row: dummies, units, dummies
    count = params.units + 2 * params.dummies
    segments = [devices.poly_resistor(cell, params.w, params.unit_l, index * params.pitch, 0)
                for index in range(count)]
    extent = kdb.Box(segments[0].poly.left, segments[0].poly.bottom, segments[-1].poly.right,
                     segments[-1].poly.top)
    urpm = devices.resistor_marks(cell, extent)
    pattern = params.pattern
    drawn.units = {arm: [segments[params.dummies + index].body
                         for index, mark in enumerate(pattern) if mark == arm] for arm in "AB"}
    drawn.units["dummy"] = [segment.body for index, segment in enumerate(segments)
                            if not params.dummies <= index < params.dummies + params.units]

    # channels: met1 stubs out of the heads to met2 tracks
    found = nets(params)
    numbers = tracks(params)
    first_unit = segments[params.dummies]
    last_unit = segments[params.dummies + params.units - 1]
    bars = {}
    for net, (side, heads) in found.items():
        pads = [segments[index].heads[0 if side == "bottom" else 1] for index in heads]
        if net in PORTS:
            left, right = first_unit.poly.left, last_unit.poly.right
        else:
            left, right = min(pad.left for pad in pads), max(pad.right for pad in pads)
        if side == "top":
            y0 = pads[0].top + TRACK_GAP + numbers[net] * TRACK_PITCH
        else:
            y0 = pads[0].bottom - TRACK_GAP - numbers[net] * TRACK_PITCH - WIRE
        bar = draw.box(cell, "met2", left, y0, right, y0 + WIRE)
        for pad in pads:
            if side == "top":
                draw.box(cell, "met1", pad.left, pad.top - 10, pad.right, bar.top)
            else:
                draw.box(cell, "met1", pad.left, bar.bottom, pad.right, pad.bottom + 10)
            draw.via_stack(cell, kdb.Box(pad.left, bar.bottom, pad.right, bar.top), "met1", "met2")
        bars[net] = bar

    # ring, then the dummies' heads tied to it and the implant filled out to it
    ring = guard_ring.around(cell, "p")
    for index, segment in enumerate(segments):
        if params.dummies <= index < params.dummies + params.units:
            continue
        bottom, top = segment.heads
        draw.box(cell, "met1", bottom.left, ring.inner.bottom, bottom.right, bottom.bottom + 10)
        draw.box(cell, "met1", top.left, top.top - 10, top.right, ring.inner.top)
    # psdm fills the ring's hole, so its edge never faces the ring's own psdm across a gap
    draw.put(cell, "psdm", ring.inner)
    draw.put(cell, "match_marker", urpm)

    for port in PORTS:
        draw.label(cell, "met2", port, bars[port])
    draw.label(cell, "met1", "B", kdb.Box(ring.outer.left, ring.outer.bottom, ring.outer.right,
                                          ring.inner.bottom))
    return drawn


@h.paramclass
class ResistorDrawn:
    l = h.Param(dtype=h.Scalar, desc="body length, um")


@functools.cache
def resistor_module(width):
    return h.ExternalModule(
        name=tech.resistor_model(width),
        port_list=[h.Port(name="r0"), h.Port(name="r1"), h.Port(name="sub")],
        paramtype=ResistorDrawn,
    )


def schematic_module(params):
    params.check()
    module = h.Module(name=params.name)
    for port in PORTS + ("B",):
        module.add(h.Port(), name=port)
    unit = resistor_module(params.w)(ResistorDrawn(l=schematic.um(params.unit_l)))

    # each unit is its own instance, in series along its arm; r0 is the end nearer TOP
    ends = {"A": ("TOP", "MID"), "B": ("MID", "BOT")}
    for arm, chain in chains(params).items():
        start, stop = ends[arm]
        for index, (segment, _, _) in enumerate(chain):
            near = start if index == 0 else f"{arm.lower()}{index}"
            far = stop if index == len(chain) - 1 else f"{arm.lower()}{index + 1}"
            for name in (near, far):
                if not hasattr(module, name):
                    module.add(h.Signal(), name=name)
            module.add(unit(r0=getattr(module, near), r1=getattr(module, far), sub=module.B),
                       name=f"r{arm.lower()}{index + 1}_s{segment}")
    count = params.units + 2 * params.dummies
    for segment in list(range(params.dummies)) + list(range(count - params.dummies, count)):
        module.add(unit(r0=module.B, r1=module.B, sub=module.B), name=f"dummy_s{segment}")
    return module
