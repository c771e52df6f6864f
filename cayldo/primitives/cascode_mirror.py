"""Current mirror with a cascode row, in units of two fingers about a common centroid.

Each unit is two fingers around a shared middle region, and an off dummy gate
stands between neighbouring units in both rows. In the cascode row that gate
separates the drains of two units, which belong to different branches when
their outputs differ, so every unit keeps its own diffusion edges and sees the
same neighbours. The mirror unit's drain sits under the cascode unit's source,
and each unit's stack is joined by a straight met1 strap.
"""

from dataclasses import dataclass

import hdl21 as h
import klayout.db as kdb

from .. import devices, draw, schematic, tech
from . import dummy_row, guard_ring

R = tech.RULES
LETTERS = "ABCDEFGHI"     # A is the input branch, B is OUT1 and so on
UNIT_FINGERS = 2
# greatest of the range, nm and units
GREATEST = {"unit_w": 16000, "l": 8000, "branch_units": 48, "units": 64, "dummies": 4}

# floorplan, nm
SD = 500                  # source and drain region at the longer gate
STRIP_M1 = 320            # met1 over each region, wide enough for a via1
RAIL = 700                # rail bar, holds the dummy gate contacts
RAIL_GAP = 200            # rail bar to the mirror row
PAD_GAP = 250             # diffusion to the gate pads
PAD = R["licon.1"] + 2 * R["licon.8a"]
ROW_GAP = 1100            # mirror row to cascode row, clear of both rows' pads and lvtn
TRACK_GAP = 300
TRACK_M2 = 400
SIDE_GAP = 400
COLUMN = 400              # IN column and VCAS pad
DUMMY_W = 1000            # fingers of the dummy rows
# The lower dummy row keeps poly.2 from the mirror row's dummy gate pads on the
# rail, the upper one from the top row's gate pads.
BELOW_PADS = R["poly.2"] + R["poly.8"]
# rail bar above the ring's inside edge, which leaves exactly the lower dummy row's room
RAIL_Y = guard_ring.CLEARANCE + dummy_row.height(DUMMY_W) + PAD + BELOW_PADS - RAIL


@dataclass(frozen=True)
class Params:
    name: str = "cascode_mirror"
    device: str = "nfet_01v8"
    mirror_w: int = 2000      # one unit, both fingers
    mirror_l: int = 2000
    cascode_w: int = 4000     # one unit, both fingers
    cascode_l: int = 2000
    ratios: tuple = (1, 4)    # units of IN, OUT1, OUT2 ...
    pattern: str = "centroid"
    cascode: bool = True
    dummies: int = 1          # at each end of every row

    def check(self):
        dev = tech.device(self.device)
        if not isinstance(self.ratios, tuple) or len(self.ratios) < 2:
            raise ValueError(f"ratios {self.ratios!r} must be a tuple of the units of IN and of at "
                             "least one output")
        if len(self.ratios) > len(LETTERS):
            raise ValueError(f"ratios hold {len(self.ratios)} branches, more than the "
                             f"{len(LETTERS)} drawn here")
        for count in self.ratios:
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise ValueError(f"ratios {self.ratios} must be whole unit counts of at least 1")
        if self.dummies < 1:
            raise ValueError(f"dummies at each row end must be at least 1, not {self.dummies}")
        devices.check_greatest("units of one branch", max(self.ratios), GREATEST["branch_units"],
                               unit="")
        devices.check_greatest("units of all branches", sum(self.ratios), GREATEST["units"], unit="")
        devices.check_greatest("dummies at each row end", self.dummies, GREATEST["dummies"], unit="")
        self.order()
        sizes = [("mirror", self.mirror_w, self.mirror_l)]
        if self.cascode:
            sizes.append(("cascode", self.cascode_w, self.cascode_l))
        for row, w, l in sizes:
            for what, value in ((f"{row}_w", w), (f"{row}_l", l)):
                if value % tech.GRID:
                    raise ValueError(f"{what} {value} nm is off the {tech.GRID} nm grid")
            if w <= 0:
                raise ValueError(f"{row}_w must be positive, not {w} nm")
            if w % (UNIT_FINGERS * tech.GRID):
                raise ValueError(
                    f"{row}_w {w} nm over the {UNIT_FINGERS} fingers of a unit does not give a "
                    f"finger width on the {tech.GRID} nm grid")
            try:
                devices.check_finger(dev, w // UNIT_FINGERS, l)
                devices.check_greatest("L", l, GREATEST["l"])
                devices.check_greatest("unit width", w, GREATEST["unit_w"])
            except ValueError as error:
                raise ValueError(f"{row} device: {error}") from None
        if self.cascode and (self.cascode_l - self.mirror_l) % (2 * tech.GRID):
            raise ValueError(
                f"mirror_l {self.mirror_l} nm and cascode_l {self.cascode_l} nm differ by an odd "
                f"number of grid steps; the rows centre their gates on one pitch, so the "
                f"difference must be a multiple of {2 * tech.GRID} nm")
        return dev

    @property
    def rows(self):
        return 2 if self.cascode else 1

    @property
    def outputs(self):
        return len(self.ratios) - 1

    @property
    def rail(self):
        return "VSS" if tech.device(self.device).polarity == "n" else "VDD"

    def branch(self, index):
        return "IN" if index == 0 else f"OUT{index}"

    def order(self):
        """Branch index of every unit, left to right."""
        counts = list(self.ratios)
        total = sum(counts)
        if self.pattern == "centroid":
            return centroid_order(counts)
        letters = LETTERS[:len(counts)]
        unknown = sorted(set(self.pattern) - set(letters))
        if unknown or not self.pattern:
            raise ValueError(
                f"pattern {self.pattern!r} is neither 'centroid' nor a row of the letters {letters} "
                f"(A for IN, B for OUT1 and so on)")
        order = [letters.index(letter) for letter in self.pattern]
        found = [order.count(index) for index in range(len(counts))]
        if found != counts:
            raise ValueError(f"pattern {self.pattern!r} holds units {tuple(found)}, not the ratios "
                             f"{self.ratios}")
        for index, count in enumerate(counts):
            twice = 2 * sum(place for place, unit in enumerate(order) if unit == index)
            if twice != count * (total - 1):
                raise ValueError(
                    f"pattern {self.pattern!r} puts the centroid of {letters[index]} off the centre "
                    "of the row")
        return order


def centroid_order(counts):
    """Units placed symmetrically about the row centre, branches interleaved."""
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(
            f"ratios {tuple(counts)} give {len(odd)} branches an odd unit count; a common centroid "
            "holds at most one, so double the ratios (for example "
            f"{tuple(2 * count for count in counts)})")
    pairs = [count // 2 for count in counts]
    half = sum(pairs)
    placed = [0] * len(counts)
    left = []
    for slot in range(half):
        # the branch furthest behind its even share of the half row goes next
        behind = [pairs[index] * (slot + 1) / half - placed[index] for index in range(len(counts))]
        pick = max(range(len(counts)), key=lambda index: (behind[index], -index))
        placed[pick] += 1
        left.append(pick)
    middle = odd if odd else []
    return left + middle + left[::-1]


def pitch_of(params):
    longest = max(params.mirror_l, params.cascode_l) if params.cascode else params.mirror_l
    return longest + SD


def layout(params):
    dev = params.check()
    order = params.order()
    units = len(order)
    nd = params.dummies
    gates_in_row = 2 * nd + 3 * units - 1
    pitch = pitch_of(params)
    fm = params.mirror_w // UNIT_FINGERS
    fc = params.cascode_w // UNIT_FINGERS
    lay = draw.new_layout()
    cell = lay.create_cell(params.name)
    drawn = draw.Drawn(lay, cell)
    drawn.gates = {"dummy": []}
    for index in range(len(params.ratios)):
        drawn.gates[f"{params.branch(index)}:mirror"] = []
        if params.cascode:
            drawn.gates[f"{params.branch(index)}:cascode"] = []

    # vertical floorplan, from the ring's inner bottom edge at y = 0
    rail_y0 = RAIL_Y
    rail_y1 = rail_y0 + RAIL
    m0 = rail_y1 + RAIL_GAP
    m1 = m0 + fm
    c0 = m1 + ROW_GAP
    c1 = c0 + fc
    top_row = c1 if params.cascode else m1
    track_y = top_row + PAD_GAP + PAD + TRACK_GAP

    # mirror row, regions left to right; unit u holds gates nd + 3u and nd + 3u + 1
    active = [nd + 3 * unit + finger for unit in range(units) for finger in range(UNIT_FINGERS)]
    branch_of_gate = {nd + 3 * unit + finger: order[unit]
                      for unit in range(units) for finger in range(UNIT_FINGERS)}
    middles = {nd + 3 * unit + 1: unit for unit in range(units)}
    sd_m = pitch - params.mirror_l
    mirror = devices.mos_row(cell, dev, fm, params.mirror_l, gates_in_row, 0, m0, sd_m, STRIP_M1,
                             ext_bottom=R["poly.8"], ext_top=R["poly.8"])
    rows = [mirror]
    if params.cascode:
        sd_c = pitch - params.cascode_l
        shift = (params.cascode_l - params.mirror_l) // 2
        cascode = devices.mos_row(cell, dev, fc, params.cascode_l, gates_in_row, shift, c0, sd_c,
                                  STRIP_M1, ext_bottom=R["poly.8"], ext_top=R["poly.8"])
        rows.append(cascode)
    for index, gate in enumerate(mirror.gates):
        if index in branch_of_gate:
            drawn.gates[f"{params.branch(branch_of_gate[index])}:mirror"].append(gate)
        else:
            drawn.gates["dummy"].append(gate)
    if params.cascode:
        for index, gate in enumerate(cascode.gates):
            if index in branch_of_gate:
                drawn.gates[f"{params.branch(branch_of_gate[index])}:cascode"].append(gate)
            else:
                drawn.gates["dummy"].append(gate)

    row_left = min(row.diff.left for row in rows)
    row_right = max(row.diff.right for row in rows)
    column_x1 = row_left - SIDE_GAP
    column_x0 = column_x1 - COLUMN
    pad_x0 = row_right + SIDE_GAP
    inner_left = column_x0 - SIDE_GAP
    inner_right = pad_x0 + COLUMN + SIDE_GAP if params.cascode else row_right + SIDE_GAP

    # rail bar across the ring, dummy gates down onto it; dummies of the
    # cascode row reach it through poly lines that cross the mirror row's gap
    ring_w = guard_ring.RING_WIDTH
    rail = draw.box(cell, "met1", inner_left - ring_w, rail_y0, inner_right + ring_w, rail_y1)
    for index, gate in enumerate(mirror.gates):
        if index in branch_of_gate:
            continue
        pad = devices.poly_pad(cell, gate, rail_y1, up=False)
        mcon_y = pad.bottom + R["licon.8a"]
        draw.box(cell, "mcon", pad.left, mcon_y, pad.left + R["ct.1"], mcon_y + R["ct.1"])
        if params.cascode:
            upper = cascode.gates[index]
            width = min(gate.width(), upper.width())
            left = max(gate.left, upper.left)
            draw.box(cell, "poly", left, gate.top, left + width, upper.bottom)

    # mirror sources down to the rail
    for index, metal in enumerate(mirror.metal):
        if index not in middles:
            draw.box(cell, "met1", metal.left, rail_y1 - 10, metal.right, metal.top)

    # mirror gates: pads above the row joined by an li bar, out to the IN column
    mirror_bar = gate_bar(cell, [mirror.gates[index] for index in active], m1 + PAD_GAP,
                          column_x0, None)
    in_pad = kdb.Box(column_x0, mirror_bar.bottom, column_x1, mirror_bar.top)
    draw.via_stack(cell, in_pad, "li", "met2")

    # drains: each unit's mirror drain meets its cascode source, or rises to its track
    if params.cascode:
        for index in middles:
            low, high = mirror.metal[index], cascode.metal[index]
            draw.box(cell, "met1", low.left, low.top - 10, low.right, high.bottom + 10)
        cascode_bar = gate_bar(cell, [cascode.gates[index] for index in active], c1 + PAD_GAP,
                               None, pad_x0 + COLUMN)
        vcas_pad = kdb.Box(pad_x0, cascode_bar.bottom, pad_x0 + COLUMN, cascode_bar.top)
        draw.via_stack(cell, vcas_pad, "li", "met1")
        risers = []
        for index, metal in enumerate(cascode.metal):
            if index in middles:
                continue
            unit = min(max((index - nd) // 3, 0), units - 1)
            risers.append((metal, order[unit]))
    else:
        risers = [(mirror.metal[index], order[unit]) for index, unit in middles.items()]

    tracks = {}
    span_left = min(metal.left for metal, _ in risers)
    span_right = max(metal.right for metal, _ in risers)
    for index in range(len(params.ratios)):
        y0 = track_y + index * (TRACK_M2 + TRACK_GAP)
        left = column_x0 if index == 0 else span_left
        tracks[index] = draw.box(cell, "met2", left, y0, span_right, y0 + TRACK_M2)
    for metal, branch in risers:
        track = tracks[branch]
        draw.box(cell, "met1", metal.left, metal.top - 10, metal.right, track.top)
        draw.via_stack(cell, kdb.Box(metal.left, track.bottom, metal.right, track.top),
                       "met1", "met2")
    draw.box(cell, "met2", column_x0, in_pad.bottom, column_x1, tracks[0].top)

    # dummy rows continue the pitch of the row next to each, under the rail's
    # dummy gate pads and over the top row's gate pads
    lower_y = rail_y1 - PAD - BELOW_PADS - DUMMY_W
    lower = dummy_row.row(cell, dev, DUMMY_W, params.mirror_l, gates_in_row, 0, lower_y, sd_m, "down")
    top = rows[-1]
    upper_y = top_row + PAD_GAP + PAD + BELOW_PADS
    upper = dummy_row.row(cell, dev, DUMMY_W, top.l, gates_in_row, top.diff.left, upper_y,
                          top.strips[0].width(), "up")
    drawn.gates["dummy"].extend(lower.gates + upper.gates)
    dummy_row.bridge(cell, dev, lower, rows[0].diff)
    dummy_row.bridge(cell, dev, upper, top.diff)

    # ring, marker and ports
    inner_top = max(upper.rail.top, tracks[len(params.ratios) - 1].top) + guard_ring.CLEARANCE
    inner = kdb.Box(inner_left, lower.rail.bottom - guard_ring.CLEARANCE, inner_right, inner_top)
    guard_ring.ring(cell, guard_ring.BODY_RING[dev.polarity], inner)
    for dummy in (lower, upper):
        dummy_row.tie(cell, dummy, inner)
    group = draw.grow(rows[0].diff + rows[-1].diff, R["nsd.5a"])
    draw.put(cell, "match_marker", group)

    draw.label(cell, "met1", params.rail, kdb.Box(row_left, rail_y0, row_right, rail_y1))
    for index in range(len(params.ratios)):
        draw.label(cell, "met2", params.branch(index), tracks[index])
    if params.cascode:
        draw.label(cell, "met1", "VCAS", vcas_pad)
    return drawn


def gate_bar(cell, gates, y, left, right):
    """Poly pads on the gates joined by an li bar, stretched to left or right when given."""
    pads = [devices.poly_pad(cell, gate, y) for gate in gates]
    x0 = min(pad.left for pad in pads) if left is None else left
    x1 = max(pad.right for pad in pads) if right is None else right
    return draw.box(cell, "li", x0, pads[0].bottom, x1, pads[0].top)


def schematic_module(params):
    dev = params.check()
    order = params.order()
    fm = params.mirror_w // UNIT_FINGERS
    fc = params.cascode_w // UNIT_FINGERS
    module = h.Module(name=params.name)
    names = [params.branch(index) for index in range(len(params.ratios))]
    ports = names + (["VCAS"] if params.cascode else []) + [params.rail]
    for port in ports:
        module.add(h.Port(), name=port)
    rail = getattr(module, params.rail)
    branch = [getattr(module, name) for name in names]

    # one mirror and one cascode device per unit, since each unit's stack has its own middle node
    for unit, index in enumerate(order):
        mirror = schematic.mos(dev, fm, params.mirror_l, nf=UNIT_FINGERS)
        if params.cascode:
            middle = module.add(h.Signal(), name=f"mid{unit}")
            cascode = schematic.mos(dev, fc, params.cascode_l, nf=UNIT_FINGERS)
            module.add(cascode(d=branch[index], g=module.VCAS, s=middle, b=rail),
                       name=f"cas{unit}_{names[index].lower()}")
        else:
            middle = branch[index]
        module.add(mirror(d=middle, g=module.IN, s=rail, b=rail),
                   name=f"mir{unit}_{names[index].lower()}")

    # dummies of the mirror row sit on the rail; those of the cascode row join
    # the drains beside them, and between units of two branches they are off
    # devices from one output to the other
    units = len(order)
    mirror_dummies = 2 * params.dummies + units - 1
    for count in range(mirror_dummies):
        dummy = schematic.mos(dev, fm, params.mirror_l)
        module.add(dummy(d=rail, g=rail, s=rail, b=rail), name=f"dummy_m{count}")
    if params.cascode:
        ends = [(order[0], order[0])] * params.dummies + [(order[-1], order[-1])] * params.dummies
        between = list(zip(order, order[1:]))
        for count, (left, right) in enumerate(ends + between):
            dummy = schematic.mos(dev, fc, params.cascode_l)
            kind = "dummy" if left == right else "iso"
            module.add(dummy(d=branch[left], g=rail, s=branch[right], b=rail),
                       name=f"{kind}_c{count}")
    return module
