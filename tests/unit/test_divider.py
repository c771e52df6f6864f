from fractions import Fraction

import klayout.db as kdb
import pytest

from cayldo import cells, devices, schematic, tech
from cayldo.primitives import divider

import layout_facts as facts
import spice_reader

DIVIDERS = [name for name, (generator, _) in cells.CELLS.items() if generator is divider]


def centre_x(boxes):
    return sum(Fraction(box.left + box.right, 2) for box in boxes) / len(boxes)


def test_references_differ_in_width_and_ratio():
    params = [cells.CELLS[name][1] for name in DIVIDERS]
    assert len({p.w for p in params}) == len(params) >= 2
    assert len({Fraction(p.upper, p.lower) for p in params}) == len(params)


@pytest.mark.parametrize("counts", [(8, 8), (2, 4), (4, 2), (1, 2), (3, 4), (6, 1), (1, 10)])
def test_pattern_reads_the_same_from_both_ends(counts):
    params = divider.Params(upper=counts[0], lower=counts[1])
    pattern = params.pattern
    assert pattern == pattern[::-1]
    assert (pattern.count("A"), pattern.count("B")) == counts


@pytest.mark.parametrize("name", DIVIDERS)
def test_arms_share_their_centroid_and_dummies_end_the_row(built, name):
    cell = built[name]
    units = cell.drawn.units
    assert len(units["A"]) == cell.params.upper and len(units["B"]) == cell.params.lower
    assert centre_x(units["A"]) == centre_x(units["B"])
    bodies = sorted(units["A"] + units["B"] + units["dummy"], key=lambda box: box.left)
    ends = bodies[:cell.params.dummies] + bodies[-cell.params.dummies:]
    assert sorted(ends, key=lambda box: box.left) == sorted(units["dummy"], key=lambda box: box.left)


@pytest.mark.parametrize("name", DIVIDERS)
def test_bodies_are_the_reported_units_of_one_size(built, name):
    cell = built[name]
    layout, top = facts.read_gds(cell.gds, name)
    reported = [box for boxes in cell.drawn.units.values() for box in boxes]
    assert (facts.region(layout, top, "poly_res") ^ facts.boxes_region(reported)).is_empty()
    assert {(box.width(), box.height()) for box in reported} == {(cell.params.w, cell.params.unit_l)}
    # every piece of poly is one segment with a head of the same length at each end
    poly = facts.region(layout, top, "poly")
    assert poly.count() == len(reported)
    for polygon in poly.each():
        assert polygon.bbox().height() == cell.params.unit_l + 2 * devices.HEAD


@pytest.mark.parametrize("name", DIVIDERS)
def test_urpm_marker_and_ring_enclose_the_row(built, name):
    layout, top = facts.read_gds(built[name].gds, name)
    poly = facts.region(layout, top, "poly")
    urpm = facts.region(layout, top, "urpm")
    assert (poly.sized(tech.RULES["rpm.3"]) - urpm).is_empty()
    assert (facts.region(layout, top, "match_marker") ^ urpm).is_empty()
    tap = facts.region(layout, top, "tap")
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    assert (urpm - hole).is_empty()
    assert poly.separation_check(tap, tech.RULES["poly.9"]).is_empty()
    assert (tap - facts.region(layout, top, "psdm")).is_empty()
    assert layout.find_layer(kdb.LayerInfo(*tech.LAYERS["nwell"])) is None
    for metal in ("li", "met1"):
        assert any(polygon.holes() for polygon in facts.region(layout, top, metal).each())


@pytest.mark.parametrize("name", DIVIDERS)
def test_schematic_chains_each_arm_in_series(built, name):
    params = built[name].params
    text = schematic.spice(divider.schematic_module(params))
    subckt = spice_reader.parse(text)[name]
    assert subckt.ports == ["TOP", "MID", "BOT", "B"]
    model = tech.resistor_model(params.w)
    size = {"l": str(schematic.um(params.unit_l))}
    links = {}
    dummies = 0
    for instance in subckt.instances:
        assert instance.model == model and instance.params == size
        r0, r1, sub = instance.nets
        assert sub == "B"
        if r0 == r1 == "B":
            dummies += 1
        else:
            links[r0] = r1
    assert dummies == 2 * params.dummies

    def walk(start, stop):
        steps, net = 0, start
        while net != stop:
            net = links.pop(net)
            steps += 1
        return steps
    assert walk("TOP", "MID") == params.upper
    assert walk("MID", "BOT") == params.lower
    assert not links


@pytest.mark.parametrize("name", DIVIDERS)
def test_ports_are_labelled_on_metal(built, name):
    layout, top = facts.read_gds(built[name].gds, name)
    found = facts.labels(layout, top, ("met1", "met2"))
    assert {text: metal for text, (metal, _) in found.items()} == {
        "TOP": "met2", "MID": "met2", "BOT": "met2", "B": "met1"}
    for metal, point in found.values():
        assert facts.lands_on(facts.region(layout, top, metal), point)
