import pytest

from cayldo import cells, schematic, tech
from cayldo.primitives import divider, mim_array

import spice_reader


def netlist(cell):
    text = schematic.spice(cell.generator.schematic_module(cell.params))
    subckts = spice_reader.parse(text)
    assert set(subckts) == {cell.params.name}
    return text, subckts[cell.params.name]


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_mult_is_never_written(built, name):
    text, subckt = netlist(built[name])
    assert "mult" not in text.lower()
    assert all("mult" not in instance.params for instance in subckt.instances)


@pytest.mark.parametrize("name", [name for name, (generator, _) in cells.CELLS.items()
                                  if generator not in (mim_array, divider)])
def test_devices_are_the_kit_model_with_w_l_nf_m(built, name):
    cell = built[name]
    _, subckt = netlist(cell)
    model = tech.device(cell.params.device).model
    assert subckt.instances
    for instance in subckt.instances:
        assert instance.model == model
        assert set(instance.params) == {"w", "l", "nf", "m"}
