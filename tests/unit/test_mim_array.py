from dataclasses import replace

import klayout.db as kdb
import pytest

from cayldo import cells, schematic
from cayldo.primitives import mim_array

import layout_facts as facts
import spice_reader

MIM_CELLS = [name for name, (generator, _) in cells.CELLS.items() if generator is mim_array]
LAYERS = ["capm", "met2", "via2", "met3", "via3", "met4"]


def half_turn(layout, top):
    """The half turn about the centre of the array of units, which excludes the spines."""
    capm = facts.region(layout, top, "capm").bbox()
    return kdb.Trans(kdb.Trans.R180, capm.left + capm.right, capm.bottom + capm.top)


def test_mim_array_has_reference_cells():
    assert MIM_CELLS
    counts = [cells.CELLS[name][1].capacitors for name in MIM_CELLS]
    assert 2 in counts and max(counts) > 2


@pytest.mark.parametrize("name", MIM_CELLS)
def test_capm_is_the_reported_units(built, name):
    cell = built[name]
    layout, top = facts.read_gds(cell.gds, name)
    reported = [box for boxes in cell.drawn.units.values() for box in boxes]
    assert (facts.region(layout, top, "capm") ^ facts.boxes_region(reported)).is_empty()
    params = cell.params
    assert len(reported) == params.grid_rows * params.grid_columns
    for number in range(1, params.capacitors + 1):
        assert len(cell.drawn.units[number]) == len(params.units_of(number))


@pytest.mark.parametrize("name", MIM_CELLS)
def test_capacitors_share_their_centroid(built, name):
    units = built[name].drawn.units
    centre = facts.centroid(units[0])
    for number, boxes in units.items():
        assert facts.centroid(boxes) == centre, f"capacitor {number} is off the centre"


@pytest.mark.parametrize("name", MIM_CELLS)
def test_dummies_ring_the_active_units(built, name):
    units = built[name].drawn.units
    active = facts.boxes_region([box for number, boxes in units.items() if number for box in boxes])
    dummies = facts.boxes_region(units[0])
    assert not active.bbox().contains(dummies.bbox().p1)
    assert dummies.bbox().contains(active.bbox().p1) and dummies.bbox().contains(active.bbox().p2)
    for box in units[0]:
        assert not active.bbox().contains(box.center())


@pytest.mark.parametrize("name", MIM_CELLS)
def test_every_capm_sits_on_its_own_plate(built, name):
    layout, top = facts.read_gds(built[name].gds, name)
    capm = facts.region(layout, top, "capm")
    met3 = facts.region(layout, top, "met3")
    grown = capm.sized(mim_array.R["capm.3"])
    assert (grown - met3).is_empty()


def test_equal_pair_maps_onto_itself_with_the_capacitors_exchanged(built):
    name = "mim_w5_l5_1to1"
    cell = built[name]
    layout, top = facts.read_gds(cell.gds, name)
    turn = half_turn(layout, top)
    for layer in LAYERS:
        shapes = facts.region(layout, top, layer)
        assert (shapes ^ shapes.transformed(turn)).is_empty(), f"{layer} is not symmetric"
    one = facts.boxes_region(cell.drawn.units[1])
    two = facts.boxes_region(cell.drawn.units[2])
    assert (one.transformed(turn) ^ two).is_empty()


def test_half_turn_check_fails_on_an_unequal_pair(tmp_path):
    params = replace(cells.CELLS["mim_w5_l5_1to1"][1], name="mim_case", assignment=("1212", "2121"))
    gds, _ = cells.write(mim_array, params, tmp_path)
    layout, top = facts.read_gds(gds, "mim_case")
    turn = half_turn(layout, top)
    shapes = facts.region(layout, top, "met3")
    assert not (shapes ^ shapes.transformed(turn)).is_empty()


@pytest.mark.parametrize("name", MIM_CELLS)
def test_schematic_holds_one_kit_unit_per_drawn_unit(built, name):
    cell = built[name]
    params = cell.params
    text = schematic.spice(mim_array.schematic_module(params))
    subckt = spice_reader.parse(text)[name]
    size = {"w": str(schematic.um(params.w)), "l": str(schematic.um(params.l))}
    assert len(subckt.instances) == params.grid_rows * params.grid_columns
    plates = {}
    for instance in subckt.instances:
        assert instance.model == "sky130_fd_pr__cap_mim_m3_1"
        assert instance.params == size
        plates[tuple(instance.nets)] = plates.get(tuple(instance.nets), 0) + 1
    expected = {(f"T{number}", f"B{number}"): len(params.units_of(number))
                for number in range(1, params.capacitors + 1)}
    expected[("DUM", "DUM")] = len(cell.drawn.units[0])
    assert plates == expected


@pytest.mark.parametrize("name", MIM_CELLS)
def test_ports_are_labelled_on_metal(built, name):
    cell = built[name]
    layout, top = facts.read_gds(cell.gds, name)
    met3 = facts.region(layout, top, "met3")
    texts = facts.labels(layout, top, ("met3",))
    ports = [f"{kind}{index}" for index in range(1, cell.params.capacitors + 1) for kind in "TB"]
    assert sorted(texts) == sorted(ports + ["DUM"])
    for _, point in texts.values():
        assert facts.lands_on(met3, point)
