import klayout.db as kdb
import pytest

from cayldo import cells, devices, draw, tech
from cayldo.primitives import divider, guard_ring, mim_array

import layout_facts as facts

# a MIM array lies in met3 and met4 over the field and needs no tap ring; a
# divider's ring holds no gate, so tests/unit/test_divider.py checks it
RINGED = [name for name, (generator, _) in cells.CELLS.items() if generator not in (mim_array, divider)]
CLOSED = ["tap", "li", "met1"]


def filled(polygon):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def ring_loops(layout, top, name):
    """Polygons of a layer that hold a hole, the ring's loops."""
    return [polygon for polygon in facts.region(layout, top, name).each() if polygon.holes()]


@pytest.mark.parametrize("name", RINGED)
def test_every_cell_has_one_closed_ring(built, name):
    cell = built[name]
    layout, top = facts.read_gds(cell.gds, name)
    for layer in CLOSED:
        loops = ring_loops(layout, top, layer)
        assert len(loops) >= 1, f"no closed {layer} loop"
    taps = ring_loops(layout, top, "tap")
    assert len(taps) == 1
    hole = filled(taps[0]) - kdb.Region(taps[0])
    gates = facts.gate_region(layout, top)
    assert (gates - hole).is_empty(), "a gate lies outside the ring"


@pytest.mark.parametrize("name", RINGED)
def test_ring_implant_and_well_follow_the_body(built, name):
    cell = built[name]
    layout, top = facts.read_gds(cell.gds, name)
    device = tech.device(cell.params.device)
    tap = ring_loops(layout, top, "tap")[0]
    tap_region = kdb.Region(tap)
    implant = "psdm" if device.polarity == "n" else "nsdm"
    assert (tap_region - facts.region(layout, top, implant)).is_empty()
    if device.polarity == "p":
        well = facts.region(layout, top, "nwell")
        assert (filled(tap) - well).is_empty(), "the n-well does not cover the ring"


def test_ring_cuts_run_the_whole_side():
    layout = draw.new_layout()
    cell = layout.create_cell("ring")
    built = guard_ring.ring(cell, "p", kdb.Box(0, 0, 20000, 8000))
    licon = kdb.Region(cell.shapes(draw.layer(cell, "licon")))
    bottom = licon & kdb.Region(kdb.Box(built.outer.left, built.outer.bottom, built.outer.right,
                                        built.inner.bottom))
    pitch = tech.RULES["licon.1"] + tech.RULES["licon.2"]
    inset = (guard_ring.RING_WIDTH - tech.RULES["licon.1"]) // 2
    assert bottom.count() == (built.outer.width() - 2 * inset - tech.RULES["licon.1"]) // pitch + 1


def test_around_keeps_the_clearance():
    layout = draw.new_layout()
    cell = layout.create_cell("wrapped")
    devices.wired_row(cell, tech.device("nfet_01v8"), 2000, 500, 2, 0, 0)
    content = guard_ring.content_box(cell)
    built = guard_ring.around(cell, "p")
    assert built.inner.contains(draw.grow(content, guard_ring.CLEARANCE).p1)
    assert built.inner.contains(draw.grow(content, guard_ring.CLEARANCE).p2)
    assert built.inner.left > content.left - guard_ring.CLEARANCE - tech.GRID


@pytest.mark.parametrize("call,words", [
    (lambda cell: guard_ring.around(cell, "p", clearance=guard_ring.CLEARANCE - 5), "clearance"),
    (lambda cell: guard_ring.ring(cell, "p", kdb.Box(0, 0, 5000, 5000),
                                  width=guard_ring.RING_WIDTH - 5), "width"),
    (lambda cell: guard_ring.ring(cell, "x", kdb.Box(0, 0, 5000, 5000)), "kind"),
])
def test_ring_refuses_past_its_limits(call, words):
    layout = draw.new_layout()
    cell = layout.create_cell("refused")
    devices.wired_row(cell, tech.device("nfet_01v8"), 2000, 500, 2, 0, 0)
    with pytest.raises(ValueError, match=words):
        call(cell)


def test_around_an_empty_cell_is_refused():
    layout = draw.new_layout()
    cell = layout.create_cell("empty")
    with pytest.raises(ValueError, match="nothing"):
        guard_ring.around(cell, "n")
