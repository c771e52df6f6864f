import re

import pytest

from cayldo import cells, schematic, tech
from cayldo.primitives import diff_pair, pass_array

import layout_facts as facts
import spice_reader

PORTS = {pass_array: {"VIN", "VOUT", "G"}, diff_pair: {"D1", "D2", "G1", "G2", "S", "B"}}


def netlist(cell):
    text = schematic.spice(cell.generator.schematic_module(cell.params))
    subckts = spice_reader.parse(text)
    assert set(subckts) == {cell.params.name}
    return text, subckts[cell.params.name]


def pass_group(instance):
    match = re.fullmatch(r"xseg(\d+)", instance.name)
    if match:
        return f"seg{match.group(1)}"
    if re.fullmatch(r"xdummy\w+", instance.name):
        return "dummy"
    raise spice_reader.SpiceError(f"{instance.name} belongs to no pass-array group")


def pair_group(instance):
    if len(instance.nets) != 4:
        raise spice_reader.SpiceError(f"{instance.name} has {len(instance.nets)} nets, not d g s b")
    drain, gate, source, _ = instance.nets
    if (drain, gate) == ("D1", "G1"):
        return "A"
    if (drain, gate) == ("D2", "G2"):
        return "B"
    if drain == source:
        return "dummy"
    raise spice_reader.SpiceError(f"{instance.name} on {instance.nets} belongs to no side of the pair")


GROUP = {pass_array: pass_group, diff_pair: pair_group}


def groups(cell):
    _, subckt = netlist(cell)
    found = {}
    for instance in subckt.instances:
        found.setdefault(GROUP[cell.generator](instance), []).append(instance)
    return found


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_mult_is_never_written(built, name):
    text, subckt = netlist(built[name])
    assert "mult" not in text.lower()
    assert all("mult" not in instance.params for instance in subckt.instances)


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_devices_are_the_kit_model_with_w_l_nf_m(built, name):
    cell = built[name]
    _, subckt = netlist(cell)
    model = tech.device(cell.params.device).model
    assert subckt.instances
    for instance in subckt.instances:
        assert instance.model == model
        assert set(instance.params) == {"w", "l", "nf", "m"}


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_schematic_ports_are_the_layout_labels(built, name):
    cell = built[name]
    _, subckt = netlist(cell)
    layout, top = facts.read_gds(cell.gds, name)
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    assert set(subckt.ports) == PORTS[cell.generator]
    assert labels == PORTS[cell.generator]


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_schematic_width_is_gate_area_over_l(built, name):
    cell = built[name]
    by_role = facts.gates_by_role(cell.gds, name, cell.drawn.gates)
    found = groups(cell)
    assert set(found) == set(by_role)
    for group, instances in found.items():
        lengths = {instance.number("l") * 1000 for instance in instances}
        assert len(lengths) == 1, f"{group} mixes gate lengths {lengths}"
        length = lengths.pop()
        assert {box.width() for box in by_role[group]} == {length}
        width = sum(instance.number("w") * 1000 * instance.number("m") for instance in instances)
        assert width == facts.area(by_role[group]) / length, group


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_schematic_fingers_are_layout_gates(built, name):
    cell = built[name]
    by_role = facts.gates_by_role(cell.gds, name, cell.drawn.gates)
    for group, instances in groups(cell).items():
        fingers = sum(instance.number("nf") * instance.number("m") for instance in instances)
        assert fingers == len(by_role[group]), group
