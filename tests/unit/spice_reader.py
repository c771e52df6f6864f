"""A strict reader of the SPICE that vlsirtools writes for the generators.

It knows comments, .SUBCKT with its port lines, x instances and .ENDS. Any
other line raises SpiceError, so that a netlist it can't follow fails a test.
"""

import re
from dataclasses import dataclass, field

PARAM = re.compile(r"^([A-Za-z_]\w*)=(?:'([^']*)'|([^'\s]+))$")


class SpiceError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def statements(text):
    """Join continuation lines; yields (line number, words) without comments or blanks."""
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise SpiceError(f"line {number}: continuation with no statement before it")
            current[1].extend(stripped[1:].split())
            continue
        if current is not None:
            yield current
        current = (number, stripped.split())
    if current is not None:
        yield current


def parse(text):
    """Subcircuits of a netlist by name."""
    subckts = {}
    open_subckt = None
    for number, words in statements(text):
        head = words[0].lower()
        if head == ".subckt":
            if open_subckt is not None:
                raise SpiceError(f"line {number}: .SUBCKT inside {open_subckt.name}")
            if len(words) < 2:
                raise SpiceError(f"line {number}: .SUBCKT with no name")
            open_subckt = Subckt(words[1], words[2:])
        elif head == ".ends":
            if open_subckt is None:
                raise SpiceError(f"line {number}: .ENDS with no .SUBCKT")
            if open_subckt.name in subckts:
                raise SpiceError(f"line {number}: {open_subckt.name} is defined twice")
            subckts[open_subckt.name] = open_subckt
            open_subckt = None
        elif head.startswith("x"):
            if open_subckt is None:
                raise SpiceError(f"line {number}: instance {words[0]} outside a subcircuit")
            open_subckt.instances.append(instance(number, words))
        else:
            raise SpiceError(f"line {number}: can't read {' '.join(words)!r}")
    if open_subckt is not None:
        raise SpiceError(f"{open_subckt.name} has no .ENDS")
    if not subckts:
        raise SpiceError("the netlist holds no subcircuit")
    return subckts


def instance(number, words):
    name, rest = words[0], words[1:]
    params = {}
    positional = []
    for word in rest:
        match = PARAM.match(word)
        if match:
            key = match.group(1).lower()
            if key in params:
                raise SpiceError(f"line {number}: {name} sets {key} twice")
            params[key] = match.group(2) if match.group(2) is not None else match.group(3)
        elif "=" in word or "'" in word:
            raise SpiceError(f"line {number}: can't read {word!r} of {name}")
        elif params:
            raise SpiceError(f"line {number}: {name} has {word!r} after its parameters")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise SpiceError(f"line {number}: {name} needs nets and a model")
    return Instance(name, positional[:-1], positional[-1], params)
