import math
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from cayldo import cells, devices, tech
from cayldo.checks import guard_ring
from cayldo.primitives import diff_pair
from cayldo.primitives import guard_ring as ring_generator

R = tech.RULES
N_PAIR = "pair_n_w8_l1_abba"
P_PAIR = "pair_p_w16_l1_abba_baab"
DIVIDER = "divider_w0p35_1to2"
LICON = R["licon.1"]


def drawn_cell(name):
    generator, params = cells.CELLS[name]
    return generator.layout(params)


def index(layout, name):
    return layout.layer(*tech.LAYERS[name])


def region(cell, name):
    shapes = kdb.Region(cell.begin_shapes_rec(index(cell.layout(), name)))
    shapes.merge()
    return shapes


def replace(cell, name, shapes):
    layer = index(cell.layout(), name)
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(shapes)


def write(layout, tmp_path, stem):
    path = tmp_path / f"{stem}.gds"
    layout.write(str(path))
    return path


def rings(cell):
    """(outer, hole) boxes of every tap loop, innermost first."""
    found = []
    for polygon in region(cell, "tap").each_merged():
        if polygon.holes():
            hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
            found.append((polygon.bbox(), hole))
    return sorted(found, key=lambda pair: pair[0].area())


def assert_found(figure, expected):
    """The deck's figure is a distance that some point attains, within its tolerance of the greatest."""
    assert expected - guard_ring.TOLERANCE - 0.05 <= figure <= expected + 0.05


def single(groups):
    assert len(groups) == 1
    return groups[0]


def keep_contacts(cell, ring, centres):
    """Remove every licon of the ring whose outline is ring and draw one at each centre."""
    outer, hole = ring
    band = kdb.Region(outer) - kdb.Region(hole)
    layer = index(cell.layout(), "licon")
    doomed = [shape for shape in cell.shapes(layer).each()
              if (kdb.Region(shape.bbox()) - band).is_empty()]
    for shape in doomed:
        cell.shapes(layer).erase(shape)
    for x, y in centres:
        cell.shapes(layer).insert(kdb.Box(x - LICON // 2, y - LICON // 2,
                                          x + LICON // 2, y + LICON // 2))


def bottom_row_y(ring):
    """Centre height of the ring's bottom licon row, as the ring generator draws it."""
    outer, hole = ring
    return outer.bottom + (hole.bottom - outer.bottom) // 2


def corners(box):
    return [(box.left, box.bottom), (box.right, box.bottom), (box.left, box.top), (box.right, box.top)]


def farthest_by_hand(boxes, centres):
    """Greatest distance to the nearest of one or two centres on one row, over boxes.

    The greatest value on each Voronoi cell of a box is at a corner of the
    box or where the bisector of two centres on one row crosses the box.
    """
    points = [point for box in boxes for point in corners(box)]
    if len(centres) == 2:
        (x1, y1), (x2, y2) = centres
        assert y1 == y2
        middle = (x1 + x2) / 2
        points += [(middle, y) for box in boxes if box.left <= middle <= box.right
                   for y in (box.bottom, box.top)]
    return max(min(math.hypot(px - x, py - y) for x, y in centres) for px, py in points)


def diffusion_boxes(cell):
    """Every diffusion in the hole of the cell's one ring, dummy rows included."""
    _, hole = single(rings(cell))
    inside = region(cell, "diff") & kdb.Region(hole)
    return [polygon.bbox() for polygon in inside.each_merged()]


def marked_row(cell):
    """The one row of diffusion under the marker."""
    marked = region(cell, "diff").interacting(region(cell, "match_marker"))
    return single([polygon.bbox() for polygon in marked.each_merged()])


# clean cells

def test_matched_cells_are_those_with_a_marker(built):
    marked = set()
    for name, cell in built.items():
        layout = kdb.Layout()
        layout.read(str(cell.gds))
        if not region(layout.top_cell(), "match_marker").is_empty():
            marked.add(name)
    assert marked == set(cells.MATCHED)


@pytest.mark.parametrize("name", cells.MATCHED)
def test_reference_cells_pass(built, name, capsys):
    groups = guard_ring.check_file(built[name].gds)
    assert groups and all(group.passed for group in groups)
    # a resistor group has no diffusion, so no reach is measured for it
    assert all((group.farthest is None) == (group.kind == "r") for group in groups)
    assert all(group.farthest < guard_ring.LIMIT for group in groups if group.kind != "r")
    assert guard_ring.main([str(built[name].gds)]) == 0
    assert "PASS" in capsys.readouterr().out.splitlines()[-1]


def test_reference_pair_farthest_point_by_hand():
    # p-tap rows of licons at a 340 nm pitch above and below the row; the
    # farthest point is midway between them and between two licons
    drawn = drawn_cell(N_PAIR)
    outer, hole = single(rings(drawn.cell))
    low = bottom_row_y((outer, hole))
    high = hole.top + (outer.top - hole.top) // 2
    half_pitch = (LICON + R["licon.2"]) / 2
    group = single(guard_ring.check_layout(drawn.layout))
    assert_found(group.farthest, math.hypot((high - low) / 2, half_pitch))


# gaps in the ring

GAPS = {
    "bottom": lambda outer, hole: kdb.Box(7000, outer.bottom - 5, 7001, hole.bottom + 5),
    "top": lambda outer, hole: kdb.Box(7000, hole.top - 5, 7001, outer.top + 5),
    "left": lambda outer, hole: kdb.Box(outer.left - 5, 1000, hole.left + 5, 1001),
    "right": lambda outer, hole: kdb.Box(hole.right - 5, 1000, outer.right + 5, 1001),
    "corner": lambda outer, hole: kdb.Box(hole.left, outer.bottom - 5, hole.left + 1, hole.bottom + 5),
}


@pytest.mark.parametrize("name", [N_PAIR, P_PAIR])
@pytest.mark.parametrize("where", list(GAPS))
def test_ring_with_one_dbu_gap_fails(tmp_path, name, where):
    drawn = drawn_cell(name)
    outer, hole = single(rings(drawn.cell))
    gap = GAPS[where](outer, hole)
    replace(drawn.cell, "tap", region(drawn.cell, "tap") - kdb.Region(gap))
    path = write(drawn.layout, tmp_path, f"gap_{where}")
    group = single(guard_ring.check_file(path))
    assert not group.passed and "no closed" in group.problem
    assert guard_ring.main([str(path)]) == 1


@pytest.mark.parametrize("name", [N_PAIR, P_PAIR])
def test_pair_without_its_ring_fails(tmp_path, name):
    drawn = drawn_cell(name)
    replace(drawn.cell, "tap", kdb.Region())
    path = write(drawn.layout, tmp_path, "no_ring")
    group = single(guard_ring.check_file(path))
    assert not group.passed and "no closed" in group.problem
    assert guard_ring.main([str(path)]) == 1


# latch-up reach

def long_pair():
    params = diff_pair.Params(name="pair_long", device="nfet_01v8", w=24000, l=1000, fingers=12)
    return diff_pair.layout(params)


def spaced_centres(drawn, spacing):
    """Two licon centres on the ring's bottom row, spacing apart about the row's middle."""
    row = marked_row(drawn.cell)
    left = row.left + (row.width() - spacing) // 2
    left -= left % tech.GRID
    y = bottom_row_y(single(rings(drawn.cell)))
    return [(left, y), (left + spacing, y)]


def two_contact_case(spacing):
    drawn = long_pair()
    centres = spaced_centres(drawn, spacing)
    keep_contacts(drawn.cell, single(rings(drawn.cell)), centres)
    return drawn, farthest_by_hand(diffusion_boxes(drawn.cell), centres)


def reach_limit_spacing():
    """The least spacing on the 5 nm grid whose midpoint lies past 15 um."""
    drawn = long_pair()
    boxes = diffusion_boxes(drawn.cell)
    for spacing in range(20000, 40000, 5):
        if farthest_by_hand(boxes, spaced_centres(drawn, spacing)) > guard_ring.LIMIT:
            return spacing
    raise AssertionError("no spacing reaches past the limit")


def test_contact_spacing_just_past_the_reach_fails(tmp_path):
    drawn, expected = two_contact_case(reach_limit_spacing())
    assert guard_ring.LIMIT < expected <= guard_ring.LIMIT + 5
    path = write(drawn.layout, tmp_path, "past")
    group = single(guard_ring.check_file(path))
    assert_found(group.farthest, expected)
    assert not group.passed and "LU.2" in group.problem
    assert guard_ring.main([str(path)]) == 1


def test_contact_spacing_just_inside_the_reach_passes(tmp_path):
    drawn, expected = two_contact_case(reach_limit_spacing() - 5)
    assert guard_ring.LIMIT - 5 <= expected <= guard_ring.LIMIT
    path = write(drawn.layout, tmp_path, "inside")
    group = single(guard_ring.check_file(path))
    assert_found(group.farthest, expected)
    assert group.passed
    assert guard_ring.main([str(path)]) == 0


def test_only_licons_under_li_count(tmp_path):
    drawn, _ = two_contact_case(reach_limit_spacing() - 5)
    ring = single(rings(drawn.cell))
    (left, y), (right, _) = spaced_centres(drawn, reach_limit_spacing() - 5)
    # a third licon midway would pull the farthest point in, but it has no li over it
    middle = (left + right) // 2
    middle -= middle % tech.GRID
    keep_contacts(drawn.cell, ring, [(left, y), (right, y), (middle, y)])
    replace(drawn.cell, "li", region(drawn.cell, "li") - kdb.Region(
        kdb.Box(middle - 200, ring[0].bottom, middle + 200, ring[1].bottom)))
    group = single(guard_ring.check_layout(drawn.layout))
    assert group.contacts == 2


# farthest point in both orders: one contact, the far diffusion first or last

@pytest.mark.parametrize("mirror", [None, kdb.Trans.M0, kdb.Trans.M90])
def test_farthest_point_in_any_order(tmp_path, mirror):
    drawn = drawn_cell(P_PAIR)
    ring = single(rings(drawn.cell))
    centre = (ring[0].left + 1000, bottom_row_y(ring))
    keep_contacts(drawn.cell, ring, [centre])
    boxes = diffusion_boxes(drawn.cell)
    assert len(boxes) == 4
    expected = farthest_by_hand(boxes, [centre])
    if mirror is not None:
        drawn.cell.transform(kdb.Trans(mirror, 0, 0))
    path = write(drawn.layout, tmp_path, "one_contact")
    group = single(guard_ring.check_file(path))
    assert expected > guard_ring.LIMIT
    assert_found(group.farthest, expected)
    assert not group.passed


# wrong ring type

def test_n_tap_ring_around_n_channel_group_fails(tmp_path):
    drawn = drawn_cell(N_PAIR)
    outer, hole = single(rings(drawn.cell))
    # the pair's psdm is all ring implant; it becomes nsdm in an n-well band
    replace(drawn.cell, "nsdm", region(drawn.cell, "nsdm") + region(drawn.cell, "psdm"))
    replace(drawn.cell, "psdm", kdb.Region())
    band = kdb.Region(outer.enlarged(R["difftap.10"], R["difftap.10"])) - kdb.Region(
        hole.enlarged(-R["difftap.10"], -R["difftap.10"]))
    replace(drawn.cell, "nwell", band)
    path = write(drawn.layout, tmp_path, "n_ring_n_pair")
    group = single(guard_ring.check_file(path))
    assert group.kind == "n"
    assert not group.passed and "no closed p-tap ring" in group.problem
    assert "n-tap" in group.problem
    assert guard_ring.main([str(path)]) == 1


def test_p_tap_ring_around_p_channel_group_fails(tmp_path):
    drawn = drawn_cell(P_PAIR)
    outer, hole = single(rings(drawn.cell))
    replace(drawn.cell, "psdm", region(drawn.cell, "psdm") + region(drawn.cell, "nsdm"))
    replace(drawn.cell, "nsdm", kdb.Region())
    well = hole.enlarged(-R["difftap.11"], -R["difftap.11"])
    replace(drawn.cell, "nwell", kdb.Region(well))
    path = write(drawn.layout, tmp_path, "p_ring_p_pair")
    group = single(guard_ring.check_file(path))
    assert group.kind == "p"
    assert not group.passed and "no closed n-tap ring" in group.problem
    assert "p-tap" in group.problem
    assert guard_ring.main([str(path)]) == 1


def test_n_tap_ring_outside_the_groups_n_well_fails(tmp_path):
    drawn = drawn_cell(P_PAIR)
    outer, hole = single(rings(drawn.cell))
    # the ring keeps its own n-well band, the pair gets a separate one
    band = kdb.Region(outer.enlarged(R["difftap.10"], R["difftap.10"])) - kdb.Region(
        hole.enlarged(-R["difftap.10"], -R["difftap.10"]))
    inner_well = kdb.Region(hole.enlarged(-2 * R["difftap.10"], -2 * R["difftap.10"]))
    replace(drawn.cell, "nwell", band + inner_well)
    group = single(guard_ring.check_layout(drawn.layout))
    assert not group.passed and "one n-well" in group.problem


def test_n_well_inside_a_p_tap_ring_fails():
    drawn = drawn_cell(N_PAIR)
    outer, hole = single(rings(drawn.cell))
    well = kdb.Box(hole.left + 100, hole.bottom + 100, hole.left + 1100, hole.bottom + 1100)
    drawn.cell.shapes(index(drawn.layout, "nwell")).insert(well)
    group = single(guard_ring.check_layout(drawn.layout))
    assert not group.passed and "n-well inside" in group.problem


# several rings and groups: the pick holds in both orders

@pytest.mark.parametrize("bad", ["inner", "outer"])
def test_best_of_two_nested_rings_judges(bad):
    drawn = drawn_cell(N_PAIR)
    inner_ring = single(rings(drawn.cell))
    ring_generator.ring(drawn.cell, "p", inner_ring[0].enlarged(500, 500))
    inner_ring, outer_ring = rings(drawn.cell)
    spoilt = inner_ring if bad == "inner" else outer_ring
    keep_contacts(drawn.cell, spoilt, [(spoilt[0].left + 1000, bottom_row_y(spoilt))])
    group = single(guard_ring.check_layout(drawn.layout))
    kept = outer_ring if bad == "inner" else inner_ring
    assert group.passed
    assert group.ring == kept[0]


def two_pairs(first_bad):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("two_pairs")
    for place in range(2):
        drawn = drawn_cell(N_PAIR)
        if (place == 0) == first_bad:
            ring = single(rings(drawn.cell))
            keep_contacts(drawn.cell, ring, [(ring[0].left + 1000, bottom_row_y(ring))])
        copy = layout.create_cell(f"pair{place}")
        copy.copy_tree(drawn.cell)
        top.insert(kdb.CellInstArray(copy.cell_index(), kdb.Trans(place * 40000, 0)))
    return layout


@pytest.mark.parametrize("first_bad", [True, False])
def test_worst_group_of_a_file_in_both_orders(tmp_path, capsys, first_bad):
    path = write(two_pairs(first_bad), tmp_path, "two_pairs")
    groups = guard_ring.check_file(path)
    assert len(groups) == 2
    failed = [group for group in groups if not group.passed]
    assert len(failed) == 1
    assert (failed[0].marker.center().x < 40000) == first_bad
    assert guard_ring.main([str(path)]) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert "FAIL" in last and f"farthest {failed[0].farthest / 1000:.3f} um" in last


@pytest.mark.parametrize("first_bad", [True, False])
def test_worst_file_in_both_orders(tmp_path, capsys, first_bad):
    good = drawn_cell(N_PAIR)
    bad = drawn_cell(N_PAIR)
    ring = single(rings(bad.cell))
    keep_contacts(bad.cell, ring, [(ring[0].left + 1000, bottom_row_y(ring))])
    paths = [str(write(good.layout, tmp_path, "good")), str(write(bad.layout, tmp_path, "bad"))]
    if first_bad:
        paths.reverse()
    worst = single(guard_ring.check_file(paths[0 if first_bad else 1]))
    assert guard_ring.main(paths) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert "FAIL" in last and "1 of 2 groups pass in 2 files" in last
    assert f"farthest {worst.farthest / 1000:.3f} um" in last


# files the deck can't judge

def test_missing_gds_fails(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(guard_ring.DeckError, match="missing"):
        guard_ring.check_file(path)
    assert guard_ring.main([str(path)]) == 1
    assert "cannot judge" in capsys.readouterr().out


def test_no_file_given_fails():
    with pytest.raises(SystemExit) as stop:
        guard_ring.main([])
    assert stop.value.code != 0


@pytest.mark.parametrize("damage", ["truncated", "flipped", "text", "empty"])
def test_garbled_gds_fails(built, tmp_path, damage):
    data = built[N_PAIR].gds.read_bytes()
    garbled = {
        "truncated": data[:len(data) // 2],
        "flipped": data[:200] + bytes(byte ^ 0x5A for byte in data[200:400]) + data[400:],
        "text": b"pair_n_w8_l1_abba\n" * 20,
        "empty": b"",
    }[damage]
    path = tmp_path / "garbled.gds"
    path.write_bytes(garbled)
    with pytest.raises(guard_ring.DeckError):
        guard_ring.check_file(path)
    assert guard_ring.main([str(path)]) == 1


def test_gds_without_marker_fails(built, tmp_path):
    pass_cell = next(name for name in cells.CELLS if name not in cells.MATCHED)
    drawn = drawn_cell(N_PAIR)
    replace(drawn.cell, "match_marker", kdb.Region())
    unmarked = write(drawn.layout, tmp_path, "unmarked")
    for path in (built[pass_cell].gds, unmarked):
        with pytest.raises(guard_ring.DeckError, match="no marker"):
            guard_ring.check_file(path)
        assert guard_ring.main([str(path)]) == 1


# resistor groups

def test_resistor_group_is_judged_without_a_reach():
    group = single(guard_ring.check_layout(drawn_cell(DIVIDER).layout))
    assert group.kind == "r" and group.passed and group.contacts > 0
    assert group.farthest is None and "precision resistor" in group.line()


@pytest.mark.parametrize("where", list(GAPS))
def test_resistor_ring_with_one_dbu_gap_fails(tmp_path, where):
    drawn = drawn_cell(DIVIDER)
    outer, hole = single(rings(drawn.cell))
    # the gap boxes sit at x 7 um and y 1 um, which this ring's sides cross
    gap = GAPS[where](outer, hole)
    if where in ("bottom", "top"):
        gap = kdb.Box(3000, gap.bottom, 3001, gap.top)
    replace(drawn.cell, "tap", region(drawn.cell, "tap") - kdb.Region(gap))
    path = write(drawn.layout, tmp_path, f"gap_{where}")
    group = single(guard_ring.check_file(path))
    assert not group.passed and "no closed p-tap" in group.problem
    assert guard_ring.main([str(path)]) == 1


def test_resistor_group_without_its_ring_fails(tmp_path):
    drawn = drawn_cell(DIVIDER)
    replace(drawn.cell, "tap", kdb.Region())
    path = write(drawn.layout, tmp_path, "no_ring")
    group = single(guard_ring.check_file(path))
    assert not group.passed and "no closed p-tap" in group.problem
    assert guard_ring.main([str(path)]) == 1


def test_resistor_group_in_an_n_tap_ring_fails():
    drawn = drawn_cell(DIVIDER)
    outer, hole = single(rings(drawn.cell))
    replace(drawn.cell, "nsdm", region(drawn.cell, "psdm") & kdb.Region(outer))
    replace(drawn.cell, "psdm", kdb.Region())
    drawn.cell.shapes(index(drawn.layout, "nwell")).insert(outer.enlarged(R["difftap.10"], R["difftap.10"]))
    group = single(guard_ring.check_layout(drawn.layout))
    assert not group.passed and "only an n-tap ring" in group.problem


def test_n_well_inside_a_resistor_ring_fails():
    drawn = drawn_cell(DIVIDER)
    outer, hole = single(rings(drawn.cell))
    well = kdb.Box(hole.left + 100, hole.bottom + 100, hole.left + 1100, hole.bottom + 1100)
    drawn.cell.shapes(index(drawn.layout, "nwell")).insert(well)
    group = single(guard_ring.check_layout(drawn.layout))
    assert not group.passed and "n-well inside" in group.problem


def test_resistor_ring_without_contacts_fails():
    drawn = drawn_cell(DIVIDER)
    outer, hole = single(rings(drawn.cell))
    keep_contacts(drawn.cell, (outer, hole), [])
    group = single(guard_ring.check_layout(drawn.layout))
    assert not group.passed and "no contact" in group.problem


def test_marker_over_poly_without_urpm_fails(tmp_path):
    drawn = drawn_cell(DIVIDER)
    replace(drawn.cell, "urpm", kdb.Region())
    path = write(drawn.layout, tmp_path, "plain_poly")
    with pytest.raises(guard_ring.DeckError, match="no precision resistor"):
        guard_ring.check_file(path)
    assert guard_ring.main([str(path)]) == 1


def test_marker_over_no_diffusion_fails(tmp_path):
    drawn = drawn_cell(N_PAIR)
    outer, hole = single(rings(drawn.cell))
    replace(drawn.cell, "match_marker", kdb.Region(
        kdb.Box(hole.left + 100, hole.bottom + 100, hole.left + 400, hole.bottom + 400)))
    path = write(drawn.layout, tmp_path, "empty_marker")
    with pytest.raises(guard_ring.DeckError, match="no diffusion"):
        guard_ring.check_file(path)
    assert guard_ring.main([str(path)]) == 1


def test_marker_over_both_kinds_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("both")
    for place, name in enumerate((N_PAIR, P_PAIR)):
        drawn = drawn_cell(name)
        copy = layout.create_cell(name)
        copy.copy_tree(drawn.cell)
        top.insert(kdb.CellInstArray(copy.cell_index(), kdb.Trans(place * 40000, 0)))
    marker = region(top, "match_marker")
    top.shapes(index(layout, "match_marker")).insert(marker.bbox())
    path = write(layout, tmp_path, "both")
    with pytest.raises(guard_ring.DeckError, match="both"):
        guard_ring.check_file(path)
    assert guard_ring.main([str(path)]) == 1


def test_diffusion_of_neither_kind_fails():
    drawn = drawn_cell(N_PAIR)
    replace(drawn.cell, "nsdm", kdb.Region())
    with pytest.raises(guard_ring.DeckError, match="neither"):
        guard_ring.check_layout(drawn.layout)


def test_crash_is_no_pass(built, monkeypatch, capsys):
    def crash(layout):
        raise ZeroDivisionError("planted")
    monkeypatch.setattr(guard_ring, "check_layout", crash)
    assert guard_ring.main([str(built[N_PAIR].gds)]) == 1
    assert "ZeroDivisionError" in capsys.readouterr().out


# a marker shrunk to one row

SHRUNK_CASE = Path(__file__).resolve().parents[1] / "cases" / "guard_ring" / "shrunk_marker.py"


@pytest.fixture(scope="module")
def shrunk(tmp_path_factory):
    """The case's GDS files as its script writes them, the lower row moved away and in place."""
    out = tmp_path_factory.mktemp("shrunk")
    paths = {}
    for variant, flags in (("far", []), ("in_place", ["--row-in-place"])):
        path = out / f"{variant}.gds"
        subprocess.run([sys.executable, str(SHRUNK_CASE), str(path), *flags], check=True,
                       capture_output=True, text=True)
        paths[variant] = path
    return paths


def read_top(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def unmarked_row(cell):
    """The pair row that the shrunk marker leaves out; dummy rows are narrower."""
    marker = region(cell, "match_marker")
    finger_w = cells.CELLS[P_PAIR][1].finger_w
    found = [box for box in diffusion_boxes(cell)
             if box.height() == finger_w and kdb.Region(box).interacting(marker).is_empty()]
    return single(found)


@pytest.mark.parametrize("mirror", [None, kdb.Trans.M0])
def test_row_outside_a_shrunk_marker_past_the_reach_fails(shrunk, tmp_path, capsys, mirror):
    layout, cell = read_top(shrunk["far"])
    outer, hole = single(rings(cell))
    low = bottom_row_y((outer, hole))
    high = hole.top + (outer.top - hole.top) // 2
    row = unmarked_row(cell)
    assert row.bottom <= (low + high) / 2 <= row.top
    expected = math.hypot((high - low) / 2, (LICON + R["licon.2"]) / 2)
    assert expected > guard_ring.LIMIT
    # mirrored, the far row lies above the marker and its boxes come last
    if mirror is not None:
        cell.transform(kdb.Trans(mirror, 0, 0))
        row = row.transformed(kdb.Trans(mirror, 0, 0))
    path = write(layout, tmp_path, "shrunk_far")
    group = single(guard_ring.check_file(path))
    assert not group.passed and "LU.3" in group.problem
    assert_found(group.farthest, expected)
    assert row.left <= group.point[0] <= row.right and row.bottom <= group.point[1] <= row.top
    assert guard_ring.main([str(path)]) == 1
    assert guard_ring.um_point(group.point) in capsys.readouterr().out


def test_row_outside_a_shrunk_marker_in_place_passes(built, shrunk):
    group = single(guard_ring.check_file(shrunk["in_place"]))
    reference = single(guard_ring.check_file(built[P_PAIR].gds))
    assert group.passed
    assert_found(group.farthest, reference.farthest)
    assert guard_ring.main([str(shrunk["in_place"])]) == 0


# diffusion in the hole that the ring does not judge

def add_piece(cell, box, implant, well=None):
    """A piece of diffusion under implant; well is 'island' for an n-well of its own, 'cut' for a
    hole cut in the n-well around it."""
    grown = box.enlarged(R["nsd.5a"], R["nsd.5a"])
    cell.shapes(index(cell.layout(), "diff")).insert(box)
    other = "psdm" if implant == "nsdm" else "nsdm"
    replace(cell, other, region(cell, other) - kdb.Region(grown))
    cell.shapes(index(cell.layout(), implant)).insert(grown)
    moat = kdb.Region(box.enlarged(R["difftap.11"], R["difftap.11"]))
    if well == "island":
        cell.shapes(index(cell.layout(), "nwell")).insert(moat.bbox())
    elif well == "cut":
        replace(cell, "nwell", region(cell, "nwell") - moat)


STRAYS = {
    # cell, piece (nm), implant, well, what the deck calls it, and the well's own failure
    "p-diffusion in a p-tap ring": (N_PAIR, kdb.Box(15700, 2500, 16000, 2800), "psdm", "island",
                                    "p-diffusion", "n-well inside the p-tap ring"),
    "psdm diffusion in a p-tap ring": (N_PAIR, kdb.Box(15700, 2500, 16000, 2800), "psdm", None,
                                       "diffusion of neither kind", None),
    "n-diffusion in an n-tap ring": (P_PAIR, kdb.Box(16000, 3000, 16300, 3300), "nsdm", "cut",
                                     "n-diffusion", "does not lie inside one n-well"),
    "nsdm diffusion in an n-tap ring": (P_PAIR, kdb.Box(16000, 3000, 16300, 3300), "nsdm", None,
                                        "diffusion of neither kind", None),
    "p-diffusion in a resistor ring": (DIVIDER, kdb.Box(6300, 13000, 6500, 13200), "psdm", "island",
                                       "p-diffusion", "n-well inside the p-tap ring"),
    "psdm diffusion in a resistor ring": (DIVIDER, kdb.Box(6300, 13000, 6500, 13200), "psdm", None,
                                          "diffusion of neither kind", None),
}


@pytest.mark.parametrize("case", list(STRAYS))
def test_diffusion_the_ring_does_not_judge_fails_with_its_place(tmp_path, capsys, case):
    name, piece, implant, well, what, well_problem = STRAYS[case]
    drawn = drawn_cell(name)
    add_piece(drawn.cell, piece, implant, well)
    path = write(drawn.layout, tmp_path, "stray")
    group = single(guard_ring.check_file(path))
    assert not group.passed
    assert group.unjudged == piece and group.unjudged_pieces == 1
    place = f"{what} at {guard_ring.um_box(piece)} um in the hole is not judged"
    assert place in group.problem
    if well_problem:
        assert well_problem in group.problem
    elif group.kind == "r":
        assert group.farthest is None
    else:
        # the ring still measures the diffusion that it judges
        assert group.farthest is not None and group.farthest < guard_ring.LIMIT
    assert guard_ring.main([str(path)]) == 1
    assert place in capsys.readouterr().out


@pytest.mark.parametrize("inside", [1, 0])
def test_piece_one_dbu_inside_the_hole_fails(inside):
    drawn = drawn_cell(N_PAIR)
    outer, hole = single(rings(drawn.cell))
    # the piece crosses the ring's left side and reaches inside database units into the hole
    piece = kdb.Box(outer.left - 400, 2500, hole.left + inside, 2800)
    add_piece(drawn.cell, piece, "psdm")
    group = single(guard_ring.check_layout(drawn.layout))
    if inside:
        assert not group.passed and "not judged" in group.problem
        assert group.unjudged == kdb.Box(hole.left, 2500, hole.left + inside, 2800)
    else:
        assert group.passed and group.unjudged is None


@pytest.mark.parametrize("lower_first", [True, False])
def test_first_of_two_pieces_is_named_in_both_orders(lower_first):
    drawn = drawn_cell(N_PAIR)
    pieces = [kdb.Box(15700, 1000, 16000, 1300), kdb.Box(15700, 2500, 16000, 2800)]
    for piece in pieces if lower_first else reversed(pieces):
        add_piece(drawn.cell, piece, "psdm")
    group = single(guard_ring.check_layout(drawn.layout))
    assert not group.passed and "nor 1 more piece" in group.problem
    assert group.unjudged == pieces[0] and group.unjudged_pieces == 2


@pytest.mark.parametrize("stray", [False, True])
def test_ring_that_judges_all_ranks_before_a_nearer_one_that_does_not(stray):
    drawn = drawn_cell(N_PAIR)
    ring_generator.ring(drawn.cell, "p", single(rings(drawn.cell))[0].enlarged(500, 500))
    inner_ring, outer_ring = rings(drawn.cell)
    # the inner ring keeps one contact, so its farthest point lies further than the outer ring's
    middle = (inner_ring[0].left + inner_ring[0].right) // 2
    middle -= middle % tech.GRID
    keep_contacts(drawn.cell, inner_ring, [(middle, bottom_row_y(inner_ring))])
    if stray:
        gap = inner_ring[0].right + 150
        add_piece(drawn.cell, kdb.Box(gap, 2500, gap + 200, 2700), "psdm")
    group = single(guard_ring.check_layout(drawn.layout))
    assert group.passed
    assert group.ring == (inner_ring if stray else outer_ring)[0]
    assert (group.farthest > 8000) == stray


# a resistor group's ring judges n-diffusion in its hole by the reach

@pytest.mark.parametrize("contacts", ["all", "one"])
def test_n_diffusion_in_a_resistor_ring_is_judged_by_the_reach(tmp_path, contacts):
    drawn = drawn_cell(DIVIDER)
    ring = single(rings(drawn.cell))
    piece = kdb.Box(6300, 14700, 6500, 14900)
    add_piece(drawn.cell, piece, "nsdm")
    if contacts == "one":
        centre = (ring[0].left + 1000, bottom_row_y(ring))
        keep_contacts(drawn.cell, ring, [centre])
        expected = farthest_by_hand([piece], [centre])
        assert expected > guard_ring.LIMIT
    path = write(drawn.layout, tmp_path, "resistor_n_diffusion")
    group = single(guard_ring.check_file(path))
    assert group.kind == "r" and group.unjudged is None
    assert piece.left <= group.point[0] <= piece.right and piece.bottom <= group.point[1] <= piece.top
    if contacts == "one":
        assert_found(group.farthest, expected)
        assert not group.passed and "LU.2" in group.problem
        assert guard_ring.main([str(path)]) == 1
    else:
        assert group.passed and group.farthest < guard_ring.LIMIT
        assert guard_ring.main([str(path)]) == 0


# the figure is found to 1 nm, the verdict to 0.01 nm

def three_centres(radius):
    """Three centres on a circle about a point off every split of the box, and a box about it."""
    x, y = 10000.3, 10000.7
    centres = [(x + radius * math.cos(math.radians(angle)), y + radius * math.sin(math.radians(angle)))
               for angle in (90, 210, 330)]
    return [(x - 100, y - 61, x + 37, y + 100)], centres


@pytest.mark.parametrize("offset", [0.5, -0.5, 0.02, -0.02])
def test_limit_inside_the_figure_tolerance_is_decided(offset):
    radius = guard_ring.LIMIT + offset
    boxes, centres = three_centres(radius)
    distance, point = guard_ring.farthest(boxes, centres)
    assert (distance > guard_ring.LIMIT) == (offset > 0)
    assert radius - guard_ring.TOLERANCE <= distance <= radius + 1e-6


def test_figure_away_from_the_limit_is_found_to_its_tolerance():
    radius = guard_ring.LIMIT - 400.0
    boxes, centres = three_centres(radius)
    distance, _ = guard_ring.farthest(boxes, centres)
    assert radius - guard_ring.TOLERANCE <= distance <= radius + 1e-6
