from dataclasses import replace
from pathlib import Path

import pytest

from cayldo import cells
from cayldo.primitives import pass_array

import layout_facts as facts

BASE = pass_array.Params(name="pass_case")

# loads that the first floorplan accepted in check() and then refused to draw
DRAWN = {
    "load_6p6": {"load_ma": 6.6},
    "segments_4": {"segments": 4},
    "fingers_4": {"fingers": 4},
    "load_10": {"load_ma": 10},
}

COUNTS = [(fingers, segments) for fingers in (2, 4, 6, 8, 12) for segments in (1, 2, 3, 4, 6, 12)]


def strip_widths(gds, params):
    """Narrowest source met1, drain met2 and met3 bus across the row."""
    layout, top = facts.read_gds(gds, params.name)
    diff = facts.region(layout, top, "diff")
    regions = sorted((diff - facts.region(layout, top, "poly")).each(), key=lambda p: p.bbox().left)
    met1 = facts.region(layout, top, "met1")
    met2 = facts.region(layout, top, "met2")
    inner = [polygon.bbox() for polygon in regions[1:-1]]
    if len(inner) != params.total_fingers + 1:
        raise facts.LayoutError(f"{len(inner)} inner regions for {params.total_fingers} fingers")
    sources, drains = [], []
    for index, box in enumerate(inner):
        centre = box.center()
        if index % 2:
            drains.append(facts.span(met2, centre.x, centre.y))
        else:
            sources.append(facts.span(met1, centre.x, centre.y))
    buses = [polygon.bbox().height() for polygon in facts.region(layout, top, "met3").each()]
    if len(buses) != 2:
        raise facts.LayoutError(f"{len(buses)} pieces of met3, not the VIN and VOUT buses")
    return min(sources), min(drains), min(buses)


def assert_carries(widths, params):
    source, drain, bus = widths
    assert source >= pass_array.width_for(params.region_ma, "met1")
    assert drain >= pass_array.width_for(params.region_ma, "met2")
    assert bus >= pass_array.width_for(params.load_ma, "met3")


@pytest.mark.parametrize("changes", list(DRAWN.values()), ids=list(DRAWN))
def test_loads_that_check_accepts_are_drawn(changes, tmp_path):
    params = replace(BASE, **changes)
    gds, spice = cells.write(pass_array, params, tmp_path)
    assert Path(spice).stat().st_size > 0
    assert_carries(strip_widths(gds, params), params)


@pytest.mark.parametrize("name", [name for name, (generator, _) in cells.CELLS.items()
                                  if generator is pass_array])
def test_reference_strips_carry_their_region_current(built, name):
    params = built[name].params
    assert_carries(strip_widths(built[name].gds, params), params)


@pytest.mark.parametrize("fingers,segments", COUNTS)
def test_check_and_layout_agree(fingers, segments, tmp_path):
    for load in (1.0, 5.0, 10.0, 15.0):
        params = replace(BASE, fingers=fingers, segments=segments, load_ma=load)
        out = tmp_path / f"load_{load:g}"
        out.mkdir()
        try:
            params.check()
        except ValueError as error:
            assert "fingers times segments" in str(error) and "load_ma" in str(error)
            with pytest.raises(ValueError):
                pass_array.schematic_module(params)
            with pytest.raises(ValueError):
                cells.write(pass_array, params, out)
            assert list(out.iterdir()) == []
            continue
        cells.write(pass_array, params, out)


@pytest.mark.parametrize("fingers,segments", [count for count in COUNTS if count[0] * count[1] >= 24])
def test_24_fingers_or_more_carry_10ma(fingers, segments):
    replace(BASE, fingers=fingers, segments=segments, load_ma=10.0).check()


def test_strip_widths_fail_on_a_cell_of_another_size(built):
    name = next(name for name, (generator, _) in cells.CELLS.items() if generator is pass_array)
    params = built[name].params
    with pytest.raises(facts.LayoutError):
        strip_widths(built[name].gds, replace(params, segments=params.segments + 1))
