import pytest

from cayldo import cells
from cayldo.primitives import cascode_mirror, diff_pair, divider, dummy_row, guard_ring, mim_array, pass_array

import layout_facts as facts

PASS_CELLS = [name for name, (generator, _) in cells.CELLS.items() if generator is pass_array]
PAIR_CELLS = [name for name, (generator, _) in cells.CELLS.items() if generator is diff_pair]
RING_CELLS = [name for name, (generator, _) in cells.CELLS.items() if generator is guard_ring]
DUMMY_CELLS = [name for name, (generator, _) in cells.CELLS.items() if generator is dummy_row]
MIM_CELLS = [name for name, (generator, _) in cells.CELLS.items() if generator is mim_array]
MIRROR_CELLS = [name for name, (generator, _) in cells.CELLS.items() if generator is cascode_mirror]
DIVIDER_CELLS = [name for name, (generator, _) in cells.CELLS.items() if generator is divider]
MOS_CELLS = [name for name in cells.CELLS if name not in MIM_CELLS + DIVIDER_CELLS]


def test_every_generator_has_reference_cells():
    for names in (PASS_CELLS, PAIR_CELLS, RING_CELLS, DUMMY_CELLS, MIM_CELLS, MIRROR_CELLS):
        assert len(names) >= 2


@pytest.mark.parametrize("name", MOS_CELLS)
def test_reported_gates_are_poly_and_diff(built, name):
    cell = built[name]
    layout, top = facts.read_gds(cell.gds, name)
    drawn = facts.gate_region(layout, top)
    reported = [box for boxes in cell.drawn.gates.values() for box in boxes]
    assert (drawn ^ facts.boxes_region(reported)).is_empty()
    assert facts.area(reported) == facts.boxes_region(reported).area()
    assert drawn.count() == len(reported)


@pytest.mark.parametrize("name", MOS_CELLS)
def test_every_role_has_gates_in_the_gds(built, name):
    by_role = facts.gates_by_role(built[name].gds, name, built[name].drawn.gates)
    assert ("dummy" in by_role) == (name not in RING_CELLS)
    assert all(by_role.values())


def active_and_dummy_rows(cell, name):
    by_role = facts.gates_by_role(cell.gds, name, cell.drawn.gates)
    dummies = {(box.left, box.bottom) for box in by_role["dummy"]}
    active, idle = [], []
    for row in facts.rows(box for boxes in by_role.values() for box in boxes):
        kinds = {(box.left, box.bottom) in dummies for box in row}
        (idle if kinds == {True} else active).append(row)
    return dummies, active, idle


@pytest.mark.parametrize("name", PASS_CELLS + PAIR_CELLS + MIRROR_CELLS)
def test_rows_start_and_end_on_dummies(built, name):
    cell = built[name]
    dummies, active, _ = active_and_dummy_rows(cell, name)
    expected = 1 if cell.generator is pass_array else cell.params.rows
    assert len(active) == expected
    for row in active:
        for end in facts.ends(row):
            assert (end.left, end.bottom) in dummies, f"row at y {row[0].bottom} ends on {end}"


@pytest.mark.parametrize("name", PAIR_CELLS + MIRROR_CELLS + DUMMY_CELLS)
def test_dummy_rows_lie_above_and_below_and_continue_the_pitch(built, name):
    cell = built[name]
    _, active, idle = active_and_dummy_rows(cell, name)
    assert len(idle) == 2
    lowest = min(row[0].bottom for row in active)
    highest = max(row[0].top for row in active)
    below, above = sorted(idle, key=lambda row: row[0].bottom)
    assert below[0].top < lowest and above[0].bottom > highest
    # the dummy rows of the pair and the mirror match the row next to each finger
    # for finger; the wired device of the dummy_row reference gains one dummy
    # finger at each end
    nearest = sorted(active, key=lambda row: row[0].bottom)
    for row, neighbour in ((below, nearest[0]), (above, nearest[-1])):
        placed = [(box.left, box.right) for box in row]
        columns = {(box.left, box.right) for box in neighbour}
        if name in DUMMY_CELLS:
            assert columns < set(placed) and len(placed) == len(columns) + 2
        else:
            assert set(placed) == columns and len(placed) == len(columns)


@pytest.mark.parametrize("name", PASS_CELLS + RING_CELLS)
def test_cells_without_matching_have_no_dummy_rows(built, name):
    cell = built[name]
    by_role = facts.gates_by_role(cell.gds, name, cell.drawn.gates)
    assert len(facts.rows(box for boxes in by_role.values() for box in boxes)) == 1


@pytest.mark.parametrize("name", PASS_CELLS)
def test_pass_array_has_a_strap_and_gate_group_per_segment(built, name):
    cell = built[name]
    segments = cell.params.segments
    assert len(cell.drawn.straps) == segments
    assert set(cell.drawn.gates) == {f"seg{index}" for index in range(segments)} | {"dummy"}


@pytest.mark.parametrize("name", PASS_CELLS)
def test_pass_array_straps_are_separate_met2(built, name):
    cell = built[name]
    layout, top = facts.read_gds(cell.gds, name)
    met2 = facts.region(layout, top, "met2")
    pieces = []
    for strap in cell.drawn.straps:
        strap_region = facts.boxes_region([strap])
        assert (strap_region - met2).is_empty(), f"strap {strap} is not all met2"
        piece = met2.interacting(strap_region)
        assert piece.count() == 1
        pieces.append(piece)
    for index, piece in enumerate(pieces):
        for other in pieces[index + 1:]:
            assert (piece & other).is_empty(), "two segment straps share one met2 piece"


@pytest.mark.parametrize("name", PAIR_CELLS)
def test_pair_halves_have_equal_area_and_centroid(built, name):
    by_role = facts.gates_by_role(built[name].gds, name, built[name].drawn.gates)
    assert facts.area(by_role["A"]) == facts.area(by_role["B"])
    for a, b in zip(facts.centroid(by_role["A"]), facts.centroid(by_role["B"])):
        assert abs(a - b) < 1, f"centroids differ by {float(a - b)} database units"


@pytest.mark.parametrize("name", PAIR_CELLS)
def test_pair_rows_follow_the_pattern(built, name):
    cell = built[name]
    by_role = facts.gates_by_role(cell.gds, name, cell.drawn.gates)
    role_of = {(box.left, box.bottom): role for role, boxes in by_role.items() for box in boxes}
    found = []
    for row in facts.rows(box for boxes in by_role.values() for box in boxes):
        roles = [role_of[(box.left, box.bottom)] for box in row]
        if set(roles) != {"dummy"}:
            found.append("".join(role for role in roles if role != "dummy"))
    units = cell.params.fingers // (2 * cell.params.rows)
    abba = "".join(side * 2 for side in "ABBA" * (units // 2))
    baab = "".join(side * 2 for side in "BAAB" * (units // 2))
    expected = {"abba": [[abba]], "abba_baab": [[abba, baab], [baab, abba]]}[cell.params.pattern]
    assert found in expected
