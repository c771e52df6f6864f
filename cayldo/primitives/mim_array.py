"""Common-centroid array of cap_mim_m3_1 units inside a ring of dummy units.

Every unit is drawn alike and its wiring is symmetric under a half turn about
its own centre. Each unit reaches the channel above and the channel below
with one top-plate riser and one bottom-plate tab, and every channel holds one
lane of each capacitor, so the two stubs of any unit add up to the same length
whichever lane they land on.
"""

from dataclasses import dataclass

import hdl21 as h
import klayout.db as kdb

from .. import devices, draw, schematic, tech

R = tech.RULES

MIN_W = 2500              # four risers of 0.4 um side by side over the unit
MIN_L = 2000              # the kit's device generator starts at 2 um
MAX_SIDE = 30000          # and ends at 30 um
MAX_CAPACITORS = 9
# greatest of the range, units
GREATEST = {"rows": 8, "columns": 8, "dummy_ring": 2}

# floorplan, nm
WIRE = 400                # risers, tabs, lanes and their via pads
LANE_GAP = R["m4.2"]
T_OFFSET = 350            # riser centres from the unit centre
B_OFFSET = 1050
SPINE = 600
SPINE_GAP = 400
TIE = 200                 # dummy via3 ties, from the capm edge
PIN = 1000

# bottom plates of different units keep capm.2b between them, and every capm
# keeps capm.11 of Magic's full rules to any metal3 of another net
COLUMN_GAP = max(R["capm.2a"], R["capm.2b"] + 2 * R["capm.3"], R["capm.11"] + R["capm.3"])


@dataclass(frozen=True)
class Params:
    name: str = "mim_array"
    w: int = 5000             # unit capm width (x)
    l: int = 5000             # unit capm length (y)
    rows: int = 2             # active units, dummies not counted
    columns: int = 4
    assignment: tuple = ("1221", "2112")    # capacitor of each active unit, top row first
    dummy_ring: int = 1       # rings of dummy units around the active units

    def check(self):
        for what, value, least in (("w", self.w, MIN_W), ("l", self.l, MIN_L)):
            if value < least:
                reason = ("the room for the unit's four risers" if what == "w"
                          else "the smallest unit of the kit's cap_mim_m3_1 generator")
                raise ValueError(f"unit {what} {value / 1000:.3f} um is under "
                                 f"{least / 1000:.3f} um, {reason}")
            if value > MAX_SIDE:
                raise ValueError(
                    f"unit {what} {value / 1000:.3f} um is over {MAX_SIDE / 1000:.3f} um, the "
                    "largest unit of the kit's cap_mim_m3_1 generator")
            if value % (2 * tech.GRID):
                raise ValueError(
                    f"unit {what} {value} nm is not a multiple of {2 * tech.GRID} nm, so the "
                    "unit's centre would lie off the grid")
        if self.rows < 1 or self.columns < 1:
            raise ValueError(f"rows and columns must be at least 1, not {self.rows} and {self.columns}")
        if self.dummy_ring < 1:
            raise ValueError(f"dummy_ring must be at least 1, not {self.dummy_ring}")
        for what in ("rows", "columns", "dummy_ring"):
            devices.check_greatest(what, getattr(self, what), GREATEST[what], unit="")
        if not isinstance(self.assignment, tuple) or len(self.assignment) != self.rows:
            raise ValueError(
                f"assignment must be a tuple of {self.rows} row strings, not {self.assignment!r}")
        for row in self.assignment:
            if not isinstance(row, str) or len(row) != self.columns:
                raise ValueError(
                    f"assignment row {row!r} must be a string of {self.columns} capacitor numbers")
            for mark in row:
                if mark not in "123456789":
                    raise ValueError(
                        f"assignment row {row!r} holds {mark!r}; capacitors are numbered 1 to "
                        f"{MAX_CAPACITORS}")
        used = sorted({int(mark) for row in self.assignment for mark in row})
        if used != list(range(1, len(used) + 1)):
            raise ValueError(f"assignment uses capacitors {used}; they must be numbered 1 to {len(used)}")
        for number in used:
            units = self.units_of(number)
            sum_x = sum(2 * column - (self.columns - 1) for _, column in units)
            sum_y = sum(2 * row - (self.rows - 1) for row, _ in units)
            if sum_x or sum_y:
                raise ValueError(
                    f"capacitor {number} has its centroid off the centre of the array in the "
                    f"assignment {self.assignment}, so the pattern is not common-centroid")
        return used

    @property
    def capacitors(self):
        return len({mark for row in self.assignment for mark in row})

    def units_of(self, number):
        """(row, column) of every active unit of one capacitor, row 0 at the bottom."""
        return [(self.rows - 1 - top, column)
                for top, row in enumerate(self.assignment)
                for column, mark in enumerate(row) if mark == str(number)]

    @property
    def grid_rows(self):
        return self.rows + 2 * self.dummy_ring

    @property
    def grid_columns(self):
        return self.columns + 2 * self.dummy_ring

    def capacitor_at(self, row, column):
        """Capacitor number at a grid position, row 0 at the bottom; 0 for a dummy."""
        inner_row, inner_column = row - self.dummy_ring, column - self.dummy_ring
        if not (0 <= inner_row < self.rows and 0 <= inner_column < self.columns):
            return 0
        return int(self.assignment[self.rows - 1 - inner_row][inner_column])


def channel(capacitors):
    """Height of a channel between two rows of capm, and the offset of its first lane.

    From each row's capm the channel keeps capm.11 clear of other nets'
    metal3, then holds the via pads of that row's top-plate risers.
    """
    pads = R["capm.11"] + WIRE + LANE_GAP
    lanes = capacitors * WIRE + (capacitors - 1) * LANE_GAP
    return 2 * pads + lanes, pads


def spine_side(number):
    return "left" if number % 2 else "right"


def span(x0, y0, x1, y1):
    """A box from two corners in any order."""
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def layout(params):
    params.check()
    count = params.capacitors
    w, l = params.w, params.l
    gap_y, first_lane = channel(count)
    pitch_x = w + COLUMN_GAP
    pitch_y = l + gap_y
    rows, columns = params.grid_rows, params.grid_columns

    lay = draw.new_layout()
    cell = lay.create_cell(params.name)
    drawn = draw.Drawn(lay, cell)

    # units: capm, met3 bottom plate, via3 array and met4 top plate
    units = {}
    for row in range(rows):
        for column in range(columns):
            x0, y0 = column * pitch_x, row * pitch_y
            capm = draw.box(cell, "capm", x0, y0, x0 + w, y0 + l)
            plate = draw.put(cell, "met3", draw.grow(capm, R["capm.3"]))
            draw.cuts(cell, "via3", draw.grow(capm, -R["capm.4"]))
            draw.put(cell, "met4", capm)
            units[(row, column)] = (capm, plate)
    drawn.units = {number: [units[key][0] for key in units if params.capacitor_at(*key) == number]
                   for number in range(count + 1)}

    # lanes: one of each capacitor in every channel beside an active row
    left_edge = -R["capm.3"]
    right_edge = (columns - 1) * pitch_x + w + R["capm.3"]
    spines = spine_positions(params, left_edge, right_edge)
    lanes = {number: [] for number in range(1, count + 1)}
    ring = params.dummy_ring
    for gap in range(rows - 1):
        if not ring - 1 <= gap < ring + params.rows:
            continue
        base = gap * pitch_y + l + first_lane
        for number in range(1, count + 1):
            y0 = base + (number - 1) * (WIRE + LANE_GAP)
            for kind, metal in (("T", "met4"), ("B", "met2")):
                spine = spines[number][kind]
                if spine_side(number) == "left":
                    draw.box(cell, metal, spine.left, y0, right_edge, y0 + WIRE)
                else:
                    draw.box(cell, metal, left_edge, y0, spine.right, y0 + WIRE)
            lanes[number].append(y0)

    # active units: a top-plate riser and a bottom-plate tab into each channel
    for (row, column), (capm, plate) in units.items():
        number = params.capacitor_at(row, column)
        if not number:
            continue
        cx = (capm.left + capm.right) // 2
        for sense in (1, -1):
            gap = row if sense > 0 else row - 1
            lane = gap * pitch_y + l + first_lane + (number - 1) * (WIRE + LANE_GAP)
            lane_end = lane + WIRE if sense > 0 else lane
            t_x = cx - sense * T_OFFSET - WIRE // 2
            b_x = cx + sense * B_OFFSET - WIRE // 2
            edge = capm.top if sense > 0 else capm.bottom
            plate_edge = plate.top if sense > 0 else plate.bottom
            pad_near = edge + sense * R["capm.11"]
            pad_far = pad_near + sense * WIRE

            # top plate: met4 out past capm.11, via3 down, met3 riser to the lane, via3 up
            draw.box(cell, "met4", t_x, edge, t_x + WIRE, pad_far)
            draw.via_stack(cell, span(t_x, pad_near, t_x + WIRE, pad_far), "met3", "met4")
            draw.box(cell, "met3", t_x, pad_near, t_x + WIRE, lane_end)
            draw.via_stack(cell, kdb.Box(t_x, lane, t_x + WIRE, lane + WIRE), "met3", "met4")

            # bottom plate: met3 tab to the lane, via2 down
            draw.box(cell, "met3", b_x, plate_edge, b_x + WIRE, lane_end)
            draw.via_stack(cell, kdb.Box(b_x, lane, b_x + WIRE, lane + WIRE), "met2", "met3")

    # spines outside the dummy ring, joined to their lanes, with the ports
    for number in range(1, count + 1):
        for kind, metals in (("T", ("met3", "met4")), ("B", ("met2", "met3"))):
            spine = spines[number][kind]
            ys = lanes[number]
            column = draw.box(cell, "met3", spine.left, min(ys), spine.right, max(ys) + WIRE)
            for y in ys:
                draw.via_stack(cell, kdb.Box(spine.left, y, spine.right, y + WIRE), *metals)
            middle = tech.snap_down((column.bottom + column.top) // 2)
            draw.label(cell, "met3", f"{kind}{number}",
                       kdb.Box(spine.left, middle - PIN // 2, spine.right, middle + PIN // 2))

    dummy_ties(cell, params, units)
    draw.label(cell, "met3", "DUM", units[(0, 0)][1])
    return drawn


def spine_positions(params, left_edge, right_edge):
    """x span of each capacitor's met3 spines, odd ones on the left, bottom plate nearer the array."""
    clear = R["capm.11"] - R["capm.3"]
    spines = {}
    offsets = {"left": 0, "right": 0}
    for number in range(1, params.capacitors + 1):
        side = spine_side(number)
        spines[number] = {}
        for kind in ("B", "T"):
            step = offsets[side]
            if side == "left":
                x1 = left_edge - clear - step
                spines[number][kind] = kdb.Box(x1 - SPINE, 0, x1, 0)
            else:
                x0 = right_edge + clear + step
                spines[number][kind] = kdb.Box(x0, 0, x0 + SPINE, 0)
            offsets[side] += SPINE + SPINE_GAP
    return spines


def dummy_ties(cell, params, units):
    """Join the dummy units' plates in met3 and tie each top plate to them through via3."""
    def dummy(row, column):
        return (row, column) in units and params.capacitor_at(row, column) == 0

    via = tech.CUTS["via3"][1]
    for (row, column), (capm, plate) in units.items():
        if not dummy(row, column):
            continue

        # along a dummy row, met3 and met4 both fill the gap, with via3 in it
        if dummy(row, column + 1):
            other_capm, other_plate = units[(row, column + 1)]
            draw.box(cell, "met3", plate.right - 10, plate.bottom, other_plate.left + 10, plate.top)
            draw.box(cell, "met4", capm.right, capm.bottom, other_capm.left, capm.top)
            draw.cuts(cell, "via3", kdb.Box(capm.right + TIE, capm.bottom + R["capm.4"],
                                            other_capm.left - TIE, capm.top - R["capm.4"]))

        # across a channel, met3 fills it and each top plate reaches a via3 row near its capm
        if dummy(row + 1, column):
            other_plate = units[(row + 1, column)][1]
            draw.box(cell, "met3", plate.left, plate.top - 10, plate.right, other_plate.bottom + 10)
        for sense, neighbour in ((1, (row + 1, column)), (-1, (row - 1, column))):
            if not dummy(*neighbour):
                continue
            edge = capm.top if sense > 0 else capm.bottom
            near = edge + sense * TIE
            draw.put(cell, "met4", span(capm.left, edge, capm.right, near + sense * (via + TIE)))
            draw.cuts(cell, "via3", span(capm.left + R["capm.4"], near,
                                         capm.right - R["capm.4"], near + sense * via))


@h.paramclass
class MimDrawn:
    w = h.Param(dtype=h.Scalar, desc="capm width, um")
    l = h.Param(dtype=h.Scalar, desc="capm length, um")


MIM = h.ExternalModule(
    name="sky130_fd_pr__cap_mim_m3_1",
    port_list=[h.Port(name="c0"), h.Port(name="c1")],
    paramtype=MimDrawn,
)


def schematic_module(params):
    params.check()
    module = h.Module(name=params.name)
    for number in range(1, params.capacitors + 1):
        module.add(h.Port(), name=f"T{number}")
        module.add(h.Port(), name=f"B{number}")
    module.DUM = h.Port()
    unit = MIM(MimDrawn(w=schematic.um(params.w), l=schematic.um(params.l)))
    # the kit's first terminal is the top plate, as Magic extracts it
    for row in range(params.grid_rows):
        for column in range(params.grid_columns):
            number = params.capacitor_at(row, column)
            if number:
                top = getattr(module, f"T{number}")
                bottom = getattr(module, f"B{number}")
                name = f"c{number}_r{row}_c{column}"
            else:
                top = bottom = module.DUM
                name = f"dummy_r{row}_c{column}"
            module.add(unit(c0=top, c1=bottom), name=name)
    return module
