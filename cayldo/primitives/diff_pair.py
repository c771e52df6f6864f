"""Common-centroid differential pair in ABBA rows of two-finger units.

The two-row pattern mirrors its second row about the shared S track with A
and B exchanged, so that both sides see the same wiring.
"""

from dataclasses import dataclass

import hdl21 as h
import klayout.db as kdb

from .. import devices, draw, schematic, tech
from . import dummy_row, guard_ring

R = tech.RULES

PATTERNS = {"abba": 1, "abba_baab": 2}     # rows of each pattern
# greatest of the range, nm
GREATEST = {"l": 4000, "finger_w": 10000, "fingers": 32, "dummies": 4}


@dataclass(frozen=True)
class Params:
    name: str = "diff_pair"
    device: str = "nfet_01v8"
    w: int = 8000             # one side, all fingers
    l: int = 1000
    fingers: int = 4          # per side
    pattern: str = "abba"
    dummies: int = 1          # at each end of every row

    def check(self):
        dev = tech.device(self.device)
        if self.pattern not in PATTERNS:
            known = ", ".join(sorted(PATTERNS))
            raise ValueError(f"unknown pattern {self.pattern!r}; patterns drawn here: {known}")
        if self.fingers <= 0:
            raise ValueError(f"fingers per side must be positive, not {self.fingers}")
        if self.fingers % 2:
            raise ValueError(
                f"{self.fingers} fingers per side is odd; the {self.pattern} pattern needs an even "
                "count, because each unit is two fingers around a shared drain")
        if self.fingers % self.multiple:
            raise ValueError(
                f"the {self.pattern} pattern needs fingers per side in a multiple of {self.multiple}, "
                f"because every row holds whole ABBA groups of two-finger units; {self.fingers} is not")
        if self.dummies < 1:
            raise ValueError(f"dummies at each row end must be at least 1, not {self.dummies}")
        for what, value in (("w", self.w), ("l", self.l)):
            if value % tech.GRID:
                raise ValueError(f"{what} {value} nm is off the {tech.GRID} nm grid")
        if self.w <= 0:
            raise ValueError(f"w must be positive, not {self.w} nm")
        if self.w % self.fingers or self.finger_w % tech.GRID:
            raise ValueError(
                f"w {self.w} nm over {self.fingers} fingers does not give a finger width "
                f"on the {tech.GRID} nm grid")
        devices.check_finger(dev, self.finger_w, self.l)
        devices.check_greatest("L", self.l, GREATEST["l"])
        devices.check_greatest("finger width", self.finger_w, GREATEST["finger_w"])
        devices.check_greatest("fingers per side", self.fingers, GREATEST["fingers"], unit="")
        devices.check_greatest("dummies at each row end", self.dummies, GREATEST["dummies"], unit="")
        return dev

    @property
    def rows(self):
        return PATTERNS[self.pattern]

    @property
    def multiple(self):
        return 4 * self.rows

    @property
    def finger_w(self):
        return self.w // self.fingers


# floorplan, nm, from the diffusion edge of a row
SD = 500                  # source and drain region width
STRIP_M1 = 320            # met1 over each region, wide enough for a via1
SOURCE_UP = 300           # source met1 above the diffusion, room for its via1 on narrow fingers
PAD_GAP = 250             # diffusion to the gate pad
TRACK_M1 = 340
TRACK_M2 = 400
NEAR_GATE = 780           # above the diffusion top
FAR_GATE = NEAR_GATE + TRACK_M1 + 300
S_TRACK = FAR_GATE + TRACK_M1 + 300
NEAR_DRAIN = 400          # below the diffusion bottom, to the track top
FAR_DRAIN = NEAR_DRAIN + TRACK_M2 + 300
RING_GAP = 400            # outermost wiring to the ring
DUMMY_W = 1000            # fingers of the dummy rows
LOWER_DUMMY = 470         # row bottom to the lower dummy row's diffusion, poly.2 between the endcaps
UPPER_DUMMY = FAR_GATE + TRACK_M1 + 190   # row top to the upper dummy row, li.3 clear of the gate stubs
SIDE_GAP = 600            # row end to the ring, and room for the implant of each
JOIN_W = 400              # met2 columns that join the tracks of two rows
JOIN_GAP = 300


def row_units(params):
    """Sides of the units of one row, left to right; X is the side on the near tracks."""
    units = params.fingers // params.rows
    return list("XYYX" * (units // 4))


def layout(params):
    dev = params.check()
    fw = params.finger_w
    lay = draw.new_layout()
    cell = lay.create_cell(params.name)
    row_cell = lay.create_cell(f"{params.name}_row")

    units = row_units(params)
    fingers = 2 * len(units) + 2 * params.dummies
    length = fingers * (params.l + SD) + SD
    two = params.rows == 2
    join = 2 * (JOIN_W + JOIN_GAP) if two else 0
    ring_x0 = -SIDE_GAP - join
    ring_x1 = length + SIDE_GAP + join
    local = draw_row(row_cell, dev, params, units, ring_x0, ring_x1)

    # the second row is the first mirrored about the centre of the S track
    s_centre = fw + S_TRACK + TRACK_M2 // 2
    placements = [kdb.Trans()]
    if two:
        placements = [kdb.Trans(), kdb.Trans(kdb.Trans.M0, 0, 2 * s_centre)]
    for trans in placements:
        cell.insert(kdb.CellInstArray(row_cell.cell_index(), trans))
    cell.flatten(-1, True)

    # X is A in the single row and in the upper row; Y is A in the lower row of two
    drawn = draw.Drawn(lay, cell)
    drawn.gates = {"A": [], "B": [], "dummy": []}
    tracks = []
    for index, trans in enumerate(placements):
        upper = index == len(placements) - 1
        side_of = {"X": "A", "Y": "B"} if upper else {"X": "B", "Y": "A"}
        for role, gates in local["gates"].items():
            key = "dummy" if role == "dummy" else side_of[role]
            drawn.gates[key].extend(trans * gate for gate in gates)
        tracks.append({(kind, side_of[role]): trans * shape
                       for (kind, role), shape in local["tracks"].items()})

    # tap ring, with its n-well for p-channel pairs
    # dummy rows under the drain tracks, and over the gate tracks of a single row
    bottom = local["lower"].rail.bottom - guard_ring.CLEARANCE
    if two:
        top = 2 * s_centre - bottom
    else:
        top = local["upper"].rail.top + guard_ring.CLEARANCE
    inner = kdb.Box(ring_x0, bottom, ring_x1, top)
    ring = guard_ring.ring(cell, guard_ring.BODY_RING[dev.polarity], inner)
    dummies = [local["lower"]] if two else [local["lower"], local["upper"]]
    for trans in placements:
        for dummy in dummies:
            placed = dummy_row.DummyRow(trans * dummy.diff, [trans * gate for gate in dummy.gates],
                                        trans * dummy.rail)
            dummy_row.tie(cell, placed, inner)
            drawn.gates["dummy"].extend(placed.gates)

    rows = [trans * local["diff"] for trans in placements]
    group = draw.grow(rows[0] + rows[-1], R["nsd.5a"])
    draw.put(cell, "match_marker", group)

    if two:
        ports = join_rows(cell, tracks, length)
    else:
        ports = {f"{kind}{1 if side == 'A' else 2}": (layer_of(kind), shape)
                 for (kind, side), shape in tracks[0].items()}
    ports["S"] = ("met2", local["s_track"])
    ports["B"] = ("met1", kdb.Box(ring.outer.left, ring.outer.bottom, ring.outer.right, inner.bottom))
    for text in ("D1", "D2", "G1", "G2", "S", "B"):
        metal, shape = ports[text]
        draw.label(cell, metal, text, shape)
    return drawn


def layer_of(kind):
    return "met1" if kind == "G" else "met2"


def draw_row(cell, dev, params, units, ring_x0, ring_x1):
    """One row with its tracks and dummy rows, diffusion from y = 0 to the finger width.

    The upper dummy row is drawn only for a single row, because the mirrored
    second row of two takes its place.
    """
    fw = params.finger_w
    dummies = params.dummies
    row = devices.mos_row(cell, dev, fw, params.l, 2 * len(units) + 2 * dummies, 0, 0, SD,
                          STRIP_M1, ext_bottom=R["poly.8"], ext_top=R["poly.8"])

    # gate pads, every finger alike
    pads = [devices.poly_pad(cell, gate, fw + PAD_GAP) for gate in row.gates]
    lead = dummies
    trail = len(row.gates) - dummies
    gates = {"X": [], "Y": [], "dummy": row.gates[:lead] + row.gates[trail:]}
    gate_side = []
    for index, side in enumerate(units):
        for finger in (lead + 2 * index, lead + 2 * index + 1):
            gates[side].append(row.gates[finger])
            gate_side.append((pads[finger], side))

    # dummy gates on B through li to the ring
    draw.box(cell, "li", ring_x0 - RING_GAP // 4, pads[0].bottom, pads[lead - 1].right, pads[0].top)
    draw.box(cell, "li", pads[trail].left, pads[0].bottom, ring_x1 + RING_GAP // 4, pads[0].top)

    # gate tracks and stubs
    # In a single row side A takes the near gate and drain tracks, so its stubs
    # and drain straps are shorter than B's, and only B's cross the other side's
    # tracks. A's outer units also border the dummies where B's border each
    # other. The mirrored second row of abba_baab cancels all of this.
    first, last = gate_side[0][0], gate_side[-1][0]
    tracks = {}
    for side, offset in (("X", NEAR_GATE), ("Y", FAR_GATE)):
        y0 = fw + offset
        tracks[("G", side)] = draw.box(cell, "met1", first.left - 100, y0, last.right + 100,
                                       y0 + TRACK_M1)
    mcon = R["ct.1"]
    for pad, side in gate_side:
        track = tracks[("G", side)]
        my = track.bottom + (TRACK_M1 - mcon) // 2
        draw.box(cell, "li", pad.left, pad.top - 10, pad.right, track.top)
        draw.box(cell, "mcon", pad.left, my, pad.left + mcon, my + mcon)

    # drain tracks
    drains = [(row.metal[lead + 2 * index + 1], side) for index, side in enumerate(units)]
    left, right = drains[0][0].left, drains[-1][0].right
    for side, offset in (("X", NEAR_DRAIN), ("Y", FAR_DRAIN)):
        tracks[("D", side)] = draw.box(cell, "met2", left, -offset - TRACK_M2, right, -offset)
    for strip, side in drains:
        track = tracks[("D", side)]
        draw.box(cell, "met1", strip.left, track.bottom, strip.right, strip.bottom + 10)
        draw.via_stack(cell, kdb.Box(strip.left, track.bottom, strip.right, track.top),
                       "met1", "met2")

    # sources, dummy regions included, rise on met2 to the S track
    sources = [strip for index, strip in enumerate(row.metal)
               if not lead <= index <= trail or (index - lead) % 2 == 0]
    s_track = draw.box(cell, "met2", sources[0].left, fw + S_TRACK, sources[-1].right,
                       fw + S_TRACK + TRACK_M2)
    for strip in sources:
        riser = kdb.Box(strip.left, strip.bottom, strip.right, max(strip.top, fw + SOURCE_UP))
        draw.put(cell, "met1", riser)
        draw.via_stack(cell, riser, "met1", "met2")
        draw.box(cell, "met2", strip.left, riser.top - 10, strip.right, s_track.top)
    fingers = len(row.gates)
    lower = dummy_row.row(cell, dev, DUMMY_W, params.l, fingers, 0, -LOWER_DUMMY - DUMMY_W, SD, "down")
    dummy_row.bridge(cell, dev, lower, row.diff)
    upper = None
    if params.rows == 1:
        upper = dummy_row.row(cell, dev, DUMMY_W, params.l, fingers, 0, fw + UPPER_DUMMY, SD, "up")
    return {"diff": row.diff, "gates": gates, "tracks": tracks, "s_track": s_track,
            "lower": lower, "upper": upper}


def join_rows(cell, tracks, length):
    """Join the tracks of two rows in met2 columns, side 1 on the left and side 2 on the right.

    Returns the port shapes.
    """
    lower, upper = tracks
    ports = {}
    for side, number in (("A", 1), ("B", 2)):
        if number == 1:
            gate_x = -JOIN_GAP - JOIN_W
            drain_x = gate_x - JOIN_GAP - JOIN_W
        else:
            gate_x = length + JOIN_GAP
            drain_x = gate_x + JOIN_W + JOIN_GAP

        gate_tracks = [lower[("G", side)], upper[("G", side)]]
        ports[f"G{number}"] = ("met2", track_column(cell, gate_x, gate_tracks, "met1"))
        drain_tracks = [lower[("D", side)], upper[("D", side)]]
        ports[f"D{number}"] = ("met2", track_column(cell, drain_x, drain_tracks, "met2"))
    return ports


def track_column(cell, x, tracks, metal):
    """A met2 column at x joining tracks on metal, with via1 banks where they are met1."""
    column = kdb.Box(x, min(t.bottom for t in tracks), x + JOIN_W, max(t.top for t in tracks))
    draw.put(cell, "met2", column)
    for track in tracks:
        draw.box(cell, metal, min(track.left, x), track.bottom, max(track.right, x + JOIN_W), track.top)
        if metal == "met1":
            draw.via_stack(cell, kdb.Box(x, track.bottom, x + JOIN_W, track.top), "met1", "met2")
    return column


def schematic_module(params):
    dev = params.check()
    module = h.Module(name=params.name)
    for port in ("D1", "D2", "G1", "G2", "S", "B"):
        module.add(h.Port(), name=port)
    for side, drain, gate in (("A", module.D1, module.G1), ("B", module.D2, module.G2)):
        device = schematic.mos(dev, params.finger_w, params.l, nf=params.fingers)
        module.add(device(d=drain, g=gate, s=module.S, b=module.B), name=f"side{side}")
    for row in range(params.rows):
        for end in ("l", "r"):
            for index in range(params.dummies):
                dummy = schematic.mos(dev, params.finger_w, params.l)
                module.add(dummy(d=module.S, g=module.B, s=module.S, b=module.B),
                           name=f"dummy{row}{end}{index}")
    row_fingers = params.fingers * 2 // params.rows + 2 * params.dummies
    for side in ("lower", "upper"):
        for index in range(row_fingers):
            dummy = schematic.mos(dev, DUMMY_W, params.l)
            module.add(dummy(d=module.B, g=module.B, s=module.B, b=module.B), name=f"dummy_{side}{index}")
    return module
