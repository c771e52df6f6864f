"""Guard-ring rule deck for the matched groups of a layout.

The rule is that of LU.2 (n-diffusion to a p-tap) and LU.3 (p-diffusion to an
n-tap) in the latch-up rules of the SKY130 periphery rules, as Magic's sky130A
technology file checks them in its ptap_reach and ntap_reach layers: no point
of the diffusion may lie further than 15 um from the centre of a tap licon
that li covers. Every group under the marker layer must lie in the hole of a
closed tap ring of its own type, and every point of diffusion in that hole
must lie within 15 um, in a straight line, of the centre of a licon on that
ring's tap under li. The farthest point is found to 1 nm, the figure's
printed step, and to 0.01 nm while 15 um lies between the best point found
and the bound of what is left, so 15 um exactly passes.

The group's diffusion is every diff shape that overlaps the marker, and it
sets the group's type. N-diffusion is diff under nsdm outside n-well and
needs a p-tap ring (tap under psdm outside n-well). P-diffusion is diff under
psdm inside n-well and needs an n-tap ring (tap under nsdm inside n-well).
The ring is one merged tap polygon whose hole holds the whole marker and the
group's diffusion, so a gap of one database unit opens it. The ring's
bounding box must hold no n-well (p-tap ring) or lie inside one n-well (n-tap
ring), so that every straight line from a contact to the diffusion stays in
the well, as Magic's reach does. Magic grows the reach as a square, so a
straight line of 15 um is never longer than the reach it grants, and a group
that passes here also passes Magic's check.

A ring judges every diffusion in its hole, the dummy rows and any diffusion
outside the marker included, because a marker drawn short must not hide a
row from the reach. A p-tap ring judges n-diffusion and an n-tap ring
p-diffusion. Any other diffusion in the hole fails that ring with the place
of the first piece it does not judge. When several rings hold a group, a
ring that judged all of its diffusion ranks before one that left some, and
that before one whose well or contacts fail. Within each rank the ring with
the nearest farthest point judges the group and is reported.

A marker over no diffusion but over precision poly resistors (poly under
urpm) marks a resistor group, which sits on the substrate and so needs a
closed p-tap ring with no n-well inside it and at least one contact on it.
The latch-up reach does not apply to poly, so no distance is measured for the
resistors. N-diffusion in the ring's hole is judged by the reach of LU.2, and
any other diffusion there fails the ring.
"""

import argparse
import heapq
import itertools
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

from .. import tech

LIMIT = 15000            # nm, LU.2 and LU.3
TOLERANCE = 1.0          # nm, to which the farthest distance is found
DECIDING = 0.01          # nm, the same while the limit is in question
MAX_STEPS = 2_000_000    # boxes visited for one ring before the deck gives up

# KLayout reads other formats too, so a file must open like GDSII
GDS_HEADER = bytes([0, 6, 0, 2])


class DeckError(Exception):
    """The deck can't judge a file."""


@dataclass(frozen=True)
class Group:
    cell: str
    marker: kdb.Box
    kind: str                    # "n" or "p", the group's diffusion, or "r" for resistors
    ring: kdb.Box = None         # outline of the ring that judged it
    contacts: int = 0
    farthest: float = None       # nm, from the farthest diffusion point to its nearest contact
    point: tuple = None          # where that point lies, nm
    problem: str = ""
    unjudged: kdb.Box = None     # first piece of diffusion in the hole that the ring does not judge
    unjudged_pieces: int = 0

    @property
    def passed(self):
        return not self.problem

    def line(self):
        where = f"{self.cell} group at {um_point(self.marker.center())} um"
        text = f"{where}: " + ("precision resistor" if self.kind == "r" else f"{self.kind}-diffusion")
        if self.ring is not None:
            text += (f", {ring_kind(self.kind)} ring {um_box(self.ring)} um with {self.contacts} "
                     "contacts")
        if self.farthest is not None:
            text += f", farthest {self.farthest / 1000:.3f} um at {um_point(self.point)} um"
        return text + (f": FAIL, {self.problem}" if self.problem else ": pass")


def ring_kind(kind):
    return "n-tap" if kind == "p" else "p-tap"


def um_point(point):
    x, y = (point.x, point.y) if hasattr(point, "x") else point
    return f"({x / 1000:.3f}, {y / 1000:.3f})"


def um_box(box):
    return f"{um_point((box.left, box.bottom))}-{um_point((box.right, box.top))}"


def check_file(path):
    """Judge every matched group of a GDS file; raises DeckError when it can't."""
    path = str(path)
    if not os.path.isfile(path):
        raise DeckError(f"{path} is missing")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise DeckError(f"{path} does not start with a GDS header record")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DeckError(f"{path} is not a readable layout: {error}") from None
    groups = check_layout(layout)
    if not groups:
        raise DeckError(f"{path} holds no marker on {layer_text('match_marker')}")
    return groups


def layer_text(name):
    number, datatype = tech.LAYERS[name]
    return f"{name} ({number}/{datatype})"


def check_layout(layout):
    groups = []
    for top in layout.top_cells():
        groups.extend(check_cell(layout, top))
    return groups


def check_cell(layout, cell):
    def region(name):
        index = layout.find_layer(kdb.LayerInfo(*tech.LAYERS[name]))
        if index is None:
            return kdb.Region()
        shapes = kdb.Region(cell.begin_shapes_rec(index))
        shapes.merge()
        return shapes

    markers = region("match_marker")
    if markers.is_empty():
        return []
    diff, tap, nwell = region("diff"), region("tap"), region("nwell")
    nsdm, psdm = region("nsdm"), region("psdm")
    licon, li = region("licon"), region("li")
    resistors = region("poly") & region("urpm")
    n_diff = (diff & nsdm) - nwell
    p_diff = diff & psdm & nwell
    kinds = {"n": n_diff, "p": p_diff}
    taps = {"p": (tap & psdm) - nwell, "n": tap & nsdm & nwell}
    contacts = licon.inside(li)

    groups = []
    for marker in markers.each_merged():
        place = f"{cell.name} group at {um_point(marker.bbox().center())} um"
        group = kdb.Region(marker)
        spread = diff.overlapping(group)
        if spread.is_empty():
            bodies = resistors.overlapping(group)
            if bodies.is_empty():
                raise DeckError(f"{place}: the marker lies over no diffusion and no precision resistor")
            groups.append(judge(cell.name, marker.bbox(), "r", group + bodies, taps["p"],
                                taps["n"], nwell, contacts, diff, kinds))
            continue
        n_part, p_part = spread & n_diff, spread & p_diff
        if not (spread - n_part - p_part).is_empty():
            raise DeckError(f"{place}: diffusion under the marker is neither n-diffusion under "
                            "nsdm outside n-well nor p-diffusion under psdm in n-well")
        if not n_part.is_empty() and not p_part.is_empty():
            raise DeckError(f"{place}: the marker lies over both n- and p-diffusion")
        kind = "n" if p_part.is_empty() else "p"
        groups.append(judge(cell.name, marker.bbox(), kind, group + spread,
                            taps["p" if kind == "n" else "n"], taps[kind], nwell, contacts, diff,
                            kinds))
    return groups


def judge(name, marker, kind, held, own_tap, other_tap, nwell, contacts, diff, kinds):
    """The group's result against every closed ring of its type that holds it."""
    rings = enclosing(own_tap, held)
    if not rings:
        problem = f"no closed {ring_kind(kind)} ring holds it"
        if enclosing(other_tap, held):
            problem += ", only a p-tap ring" if kind == "p" else ", only an n-tap ring"
        return Group(name, marker, kind, problem=problem)

    # a resistor group's p-tap ring judges n-diffusion, as that of an n-channel group does
    judged_kind = "p" if kind == "p" else "n"
    reach = f"past the {LIMIT / 1000:.0f} um latch-up reach of LU.{2 if judged_kind == 'n' else 3}"
    results = []
    for tap, outline, hole in rings:
        inside = diff & hole
        judged = inside & kinds[judged_kind]
        pieces = unjudged(inside - judged, kinds)
        problems, centres, distance, point = [], [], None, None

        well = problem_of_well(kind, outline, nwell)
        if well:
            problems.append(well)
        else:
            centres = [box_centre(polygon) for polygon in contacts.inside(tap).each()]
            if not centres:
                problems.append("no contact on the ring")
        if pieces:
            what, box = pieces[0]
            text = f"{what} at {um_box(box)} um in the hole is not judged"
            if len(pieces) > 1:
                text += f", nor {count(len(pieces) - 1, 'more piece')}"
            problems.append(text)
        if centres and not judged.is_empty():
            distance, point = farthest(boxes_of(judged), centres)
            if distance > LIMIT:
                problems.append(reach)
        results.append(Group(name, marker, kind, outline, len(centres), distance, point,
                             "; ".join(problems), pieces[0][1] if pieces else None, len(pieces)))

    # rings that judged all of their diffusion first, then those that left some, then those
    # whose well or contacts fail; within each the nearest farthest point wins
    def rank(result):
        unmeasured = result.contacts == 0
        return (unmeasured, result.unjudged is not None, result.farthest or 0.0, result.ring.area())
    return min(results, key=rank)


def unjudged(shapes, kinds):
    """(kind of diffusion, bounding box) of every piece of shapes, lowest and leftmost first."""
    pieces = []
    for polygon in shapes.each_merged():
        piece = kdb.Region(polygon)
        what = "diffusion of neither kind"
        for kind, region in kinds.items():
            if (piece - region).is_empty():
                what = f"{kind}-diffusion"
        pieces.append((what, polygon.bbox()))
    return sorted(pieces, key=lambda item: (item[1].bottom, item[1].left, item[1].top, item[1].right))


def enclosing(tap, held):
    """(tap polygon, bounding box, hole) of every loop of tap whose hole holds the region held."""
    found = []
    for polygon in tap.each_merged():
        for index in range(polygon.holes()):
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
            if (held - hole).is_empty():
                found.append((kdb.Region(polygon), polygon.bbox(), hole))
                break
    return found


def problem_of_well(kind, outline, nwell):
    inside = nwell & kdb.Region(outline)
    if kind != "p":
        return "n-well inside the p-tap ring" if not inside.is_empty() else ""
    if not any((kdb.Region(outline) - kdb.Region(well)).is_empty() for well in nwell.each_merged()):
        return "the n-tap ring does not lie inside one n-well"
    return ""


def box_centre(polygon):
    if not polygon.is_box():
        raise DeckError(f"licon {polygon} is not a rectangle")
    box = polygon.bbox()
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def boxes_of(shapes):
    boxes = []
    for piece in shapes.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            raise DeckError(f"diffusion {piece} is not Manhattan")
        box = piece.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


def farthest(boxes, centres, tolerance=TOLERANCE, deciding=DECIDING, limit=LIMIT):
    """Greatest distance from a point of the boxes to its nearest centre, and that point.

    Branch and bound: the least, over the centres, of the distance to a box's
    farthest corner bounds every point of the box, and a box whose bound is
    within the tolerance of the best point found is not split further. While
    the limit lies between the best point and the greatest bound left, the
    boxes are split down to the finer tolerance of deciding, because a long
    row holds thousands of equal maxima and resolving each to 0.01 nm costs
    millions of steps.
    """
    best = [-1.0, None]
    heap = []
    order = itertools.count()

    def visit(box, candidates):
        bound = min(far(centre, box) for centre in candidates)
        near_enough = [centre for centre in candidates if near(centre, box) <= bound]
        x0, y0, x1, y1 = box
        for point in ((x0, y0), (x1, y0), (x0, y1), (x1, y1), ((x0 + x1) / 2, (y0 + y1) / 2)):
            distance = min(math.hypot(point[0] - x, point[1] - y) for x, y in near_enough)
            if distance > best[0]:
                best[:] = [distance, point]
        heapq.heappush(heap, (-bound, next(order), box, near_enough))

    for box in boxes:
        visit(box, centres)

    def unsettled():
        top = -heap[0][0]
        if top > best[0] + tolerance:
            return True
        return best[0] <= limit < top and top > best[0] + deciding

    steps = 0
    while heap and unsettled():
        steps += 1
        if steps > MAX_STEPS:
            raise DeckError(f"the farthest diffusion point is not found within {MAX_STEPS} steps")
        _, _, (x0, y0, x1, y1), candidates = heapq.heappop(heap)
        if x1 - x0 >= y1 - y0:
            middle = (x0 + x1) / 2
            halves = ((x0, y0, middle, y1), (middle, y0, x1, y1))
        else:
            middle = (y0 + y1) / 2
            halves = ((x0, y0, x1, middle), (x0, middle, x1, y1))
        for half in halves:
            visit(half, candidates)
    return best[0], best[1]


def far(centre, box):
    x, y = centre
    return math.hypot(max(abs(x - box[0]), abs(x - box[2])), max(abs(y - box[1]), abs(y - box[3])))


def near(centre, box):
    x, y = centre
    return math.hypot(max(box[0] - x, 0, x - box[2]), max(box[1] - y, 0, y - box[3]))


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cayldo.checks.guard_ring",
        description="check the guard ring of every matched group (LU.2 and LU.3, 15 um)")
    parser.add_argument("files", nargs="+", help="GDS files, each holding at least one matched group")
    args = parser.parse_args(argv)

    groups, unjudged = [], 0
    for path in args.files:
        try:
            found = check_file(path)
        except DeckError as error:
            print(f"{path}: cannot judge: {error}")
            unjudged += 1
            continue
        except Exception as error:
            print(f"{path}: cannot judge: {type(error).__name__}: {error}")
            unjudged += 1
            continue
        for group in found:
            print(group.line())
        groups.extend(found)

    failed = [group for group in groups if not group.passed]
    measured = [group for group in groups if group.farthest is not None]
    verdict = "FAIL" if failed or unjudged else "PASS"
    summary = (f"guard-ring deck {verdict}: {len(groups) - len(failed)} of {count(len(groups), 'group')} "
               f"pass in {count(len(args.files), 'file')}, {unjudged} not judged")
    if measured:
        worst = max(measured, key=lambda group: group.farthest)
        summary += (f", farthest {worst.farthest / 1000:.3f} um in {worst.cell} "
                    f"at {um_point(worst.marker.center())} um")
    print(summary)
    return 1 if verdict == "FAIL" else 0


if __name__ == "__main__":
    sys.exit(main())
