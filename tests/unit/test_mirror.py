from fractions import Fraction

import pytest

from cayldo import cells, schematic, tech
from cayldo.primitives import cascode_mirror

import layout_facts as facts
import spice_reader

MIRROR_CELLS = [name for name, (generator, _) in cells.CELLS.items() if generator is cascode_mirror]

# (ratios, unit order)
ORDERS = [
    ((1, 4), "BBABB"),
    ((1, 2, 2), "BCACB"),
    ((2, 2, 2), "ABCCBA"),
    ((4, 2), "ABAABA"),
    ((2, 4), "BABBAB"),
    ((1, 2), "BAB"),
    ((3, 2), "ABABA"),
]


def letters(order):
    return "".join(cascode_mirror.LETTERS[index] for index in order)


def test_the_mirror_has_reference_cells():
    kinds = {(cells.CELLS[name][1].rail, cells.CELLS[name][1].cascode) for name in MIRROR_CELLS}
    assert ("VSS", True) in kinds and ("VDD", True) in kinds and len(MIRROR_CELLS) >= 2


@pytest.mark.parametrize("ratios,expected", ORDERS, ids=[text for _, text in ORDERS])
def test_centroid_order(ratios, expected):
    assert letters(cascode_mirror.centroid_order(list(ratios))) == expected


@pytest.mark.parametrize("ratios,expected", ORDERS, ids=[text for _, text in ORDERS])
def test_centroid_order_is_accepted_as_a_pattern(ratios, expected):
    params = cascode_mirror.Params(ratios=ratios, pattern=expected)
    assert letters(params.order()) == expected


def row_centre(boxes):
    return Fraction(min(box.left for box in boxes) + max(box.right for box in boxes), 2)


@pytest.mark.parametrize("name", MIRROR_CELLS)
def test_branches_share_the_centroid_of_each_row(built, name):
    cell = built[name]
    by_role = facts.gates_by_role(cell.gds, name, cell.drawn.gates)
    for row in ("mirror", "cascode") if cell.params.cascode else ("mirror",):
        roles = [f"{cell.params.branch(index)}:{row}" for index in range(len(cell.params.ratios))]
        active = [box for role in roles for box in by_role[role]]
        centre = row_centre(active)
        for role in roles:
            x, _ = facts.centroid(by_role[role])
            assert x == centre, f"{role} centroid at {float(x)}, row centre at {float(centre)}"


@pytest.mark.parametrize("name", MIRROR_CELLS)
def test_branch_areas_follow_the_ratios(built, name):
    cell = built[name]
    by_role = facts.gates_by_role(cell.gds, name, cell.drawn.gates)
    for row in ("mirror", "cascode") if cell.params.cascode else ("mirror",):
        unit = facts.area(by_role[f"IN:{row}"]) / cell.params.ratios[0]
        for index, count in enumerate(cell.params.ratios):
            assert facts.area(by_role[f"{cell.params.branch(index)}:{row}"]) == count * unit


@pytest.mark.parametrize("name", MIRROR_CELLS)
def test_every_unit_sits_between_dummy_gates(built, name):
    cell = built[name]
    by_role = facts.gates_by_role(cell.gds, name, cell.drawn.gates)
    role_of = {(box.left, box.bottom): role for role, boxes in by_role.items() for box in boxes}
    for row in facts.rows(box for boxes in by_role.values() for box in boxes):
        roles = [role_of[(box.left, box.bottom)] for box in row]
        text = "".join("d" if role == "dummy" else "u" for role in roles)
        if "u" not in text:
            continue
        dummies = "d" * cell.params.dummies
        assert text == dummies + "d".join(["uu"] * sum(cell.params.ratios)) + dummies


@pytest.mark.parametrize("name", MIRROR_CELLS)
def test_ports_are_labelled_on_metal(built, name):
    cell = built[name]
    layout, top = facts.read_gds(cell.gds, name)
    found = facts.labels(layout, top, ("met1", "met2"))
    params = cell.params
    expected = {params.branch(index) for index in range(len(params.ratios))} | {params.rail}
    if params.cascode:
        expected.add("VCAS")
    assert set(found) == expected


@pytest.mark.parametrize("name", MIRROR_CELLS)
def test_marker_covers_the_matched_diffusion(built, name):
    layout, top = facts.read_gds(built[name].gds, name)
    gates = [box for key, boxes in built[name].drawn.gates.items() if key != "dummy" for box in boxes]
    matched = facts.region(layout, top, "diff").interacting(facts.boxes_region(gates))
    marker = facts.region(layout, top, "match_marker")
    assert marker.count() == 1
    assert (matched - marker).is_empty()


@pytest.mark.parametrize("name", MIRROR_CELLS)
def test_ring_polarity_follows_the_device(built, name):
    cell = built[name]
    layout, top = facts.read_gds(cell.gds, name)
    tap = facts.region(layout, top, "tap")
    implant = "psdm" if tech.device(cell.params.device).polarity == "n" else "nsdm"
    assert (tap - facts.region(layout, top, implant)).is_empty()


@pytest.mark.parametrize("name", MIRROR_CELLS)
def test_schematic_units_and_isolation_devices(built, name):
    cell = built[name]
    params = cell.params
    subckt = spice_reader.parse(schematic.spice(cascode_mirror.schematic_module(params)))[params.name]
    order = params.order()
    units = len(order)
    mirrors = [item for item in subckt.instances if item.name.startswith("xmir")]
    cascodes = [item for item in subckt.instances if item.name.startswith("xcas")]
    isolation = [item for item in subckt.instances if item.name.startswith("xiso")]
    assert len(mirrors) == units
    assert len(cascodes) == (units if params.cascode else 0)
    changes = sum(1 for left, right in zip(order, order[1:]) if left != right)
    assert len(isolation) == (changes if params.cascode else 0)
    for item in isolation:
        drain, gate, source, body = item.nets
        assert drain != source and gate == body == params.rail


def test_simple_mirror_has_no_vcas():
    params = cascode_mirror.Params(name="simple", ratios=(1, 2), cascode=False)
    subckt = spice_reader.parse(schematic.spice(cascode_mirror.schematic_module(params)))["simple"]
    assert subckt.ports == ["IN", "OUT1", "VSS"]
    drawn = cascode_mirror.layout(params)
    assert not any(role.endswith(":cascode") for role in drawn.gates)


def test_rail_is_named_by_polarity():
    assert cascode_mirror.Params(device="nfet_01v8").rail == "VSS"
    assert cascode_mirror.Params(device="pfet_01v8").rail == "VDD"
