"""No mult on any instance, and no m on an instance of a subcircuit that the netlist defines.

ngspice ignores mult and can drop m on a subcircuit of our own, so such
instances are repeated. m on a kit device counts parallel devices and is kept.
"""

from pathlib import Path

import spice_reader

KIT_PREFIX = "sky130_fd_pr__"


class RuleError(Exception):
    pass


def check_file(path):
    """check() on the text of a file, with the file named in any error."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"can't read netlist {path}: {error}") from error
    try:
        return check(text)
    except RuleError as error:
        raise RuleError(f"{path.name}: {error}") from error


def check(text):
    """Every instance of a netlist checked against the rule; returns how many were checked."""
    try:
        subckts = spice_reader.parse(text)
    except spice_reader.SpiceError as error:
        raise RuleError(f"unreadable netlist: {error}") from error

    # ngspice folds the case of names, so Inner and INNER are one subcircuit.
    defined = {}
    for name in subckts:
        if name.lower() in defined:
            raise RuleError(f"subcircuits {defined[name.lower()]} and {name} are one name "
                            "to ngspice, so it is defined twice")
        defined[name.lower()] = name

    checked = 0
    for subckt in subckts.values():
        for instance in subckt.instances:
            check_instance(subckt, instance, defined)
            checked += 1
    if not checked:
        raise RuleError(f"no instance to check in {', '.join(subckts)}")
    return checked


def check_instance(subckt, instance, defined):
    where = f"instance {instance.name} in subcircuit {subckt.name}"
    if "mult" in instance.params:
        raise RuleError(f"{where} carries mult='{instance.params['mult']}', "
                        "which ngspice ignores")

    # A definition in the netlist shadows a kit device of the same name, so it is looked up first.
    model = instance.model.lower()
    if model in defined:
        if "m" in instance.params:
            raise RuleError(f"{where} carries m='{instance.params['m']}' on the project "
                            f"subcircuit {defined[model]}. Any m there breaks the rule, "
                            "so the instance must be repeated instead")
    elif not (model.startswith(KIT_PREFIX) and len(model) > len(KIT_PREFIX)):
        raise RuleError(f"{where} uses model {instance.model}, which is neither defined in "
                        f"the netlist nor a kit device ({KIT_PREFIX}...), so the rule "
                        "can't be decided")
