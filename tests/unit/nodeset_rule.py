"""Every node that a bench seeds with .nodeset or .ic exists in the bench or the built cell.

ngspice skips a .nodeset or .ic on a node that does not exist with only a
warning in the log, and the run goes on, so a renamed inner node of the divider
would drop the seed that keeps the solve off its false solutions (review row
F42). The rule reads the bench's element lines and the built netlist and
resolves each seeded node down the instance path, as ngspice names it
(v(xldo.xdivider.a1)). Names compare without case, as in ngspice.
"""

import re
from pathlib import Path

import spice_reader

SEED = re.compile(r"^v\(([^()\s]+)\)\s*=\s*(\S+)$", re.IGNORECASE)
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*$", re.IGNORECASE)
# nets of the bench's own elements, by first letter: how many words after the name are nets
TERMINALS = {"v": 2, "i": 2, "r": 2, "c": 2, "l": 2, "d": 2, "e": 4, "g": 4}
SEEDING = (".nodeset", ".ic")


class RuleError(Exception):
    pass


def check_files(bench, netlist):
    """check() on two files, with the bench named in any error."""
    texts = []
    for path in (Path(bench), Path(netlist)):
        try:
            texts.append(path.read_text(encoding="utf-8"))
        except (OSError, UnicodeDecodeError) as error:
            raise RuleError(f"can't read {path}: {error}") from error
    try:
        return check(*texts)
    except RuleError as error:
        raise RuleError(f"{Path(bench).name}: {error}") from error


def check(bench, netlist):
    """The seeded nodes of a bench as (path, value), each resolved; raises RuleError on any other."""
    try:
        subckts = {name.lower(): subckt for name, subckt in spice_reader.parse(netlist).items()}
    except spice_reader.SpiceError as error:
        raise RuleError(f"unreadable netlist: {error}") from error
    nets, instances, seeds = read_bench(bench)
    if not seeds:
        raise RuleError("the bench seeds no node")
    for path, _ in seeds:
        resolve(path, nets, instances, subckts)
    return seeds


def read_bench(text):
    """Top-level nets, x instances (name to cell) and seeds of a bench, outside .control."""
    nets, instances, seeds = set(), {}, []
    lines = text.splitlines()
    in_control = False
    # the first line of a deck is its title
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".control":
            in_control = True
        elif head == ".endc":
            in_control = False
        elif in_control:
            continue
        elif head.startswith("+"):
            raise RuleError(f"line {number}: continuation lines are not read: {line.strip()!r}")
        elif head in SEEDING:
            seeds.extend(read_seeds(number, line.split(None, 1)[1:]))
        elif head.startswith("."):
            continue
        elif head.startswith("x"):
            if len(words) < 3:
                raise RuleError(f"line {number}: instance {words[0]} needs nets and a cell")
            instances[head] = words[-1].lower()
            nets.update(word.lower() for word in words[1:-1])
        elif head[0] in TERMINALS and len(words) > TERMINALS[head[0]]:
            nets.update(word.lower() for word in words[1:1 + TERMINALS[head[0]]])
        else:
            raise RuleError(f"line {number}: can't read element {line.strip()!r}")
    return nets, instances, seeds


def read_seeds(number, rest):
    """(path, value) pairs of one .nodeset or .ic line."""
    text = rest[0] if rest else ""
    items = re.findall(r"v\([^()]*\)\s*=\s*\S+|\S+", text, re.IGNORECASE)
    if not items:
        raise RuleError(f"line {number}: a seeding line with no node")
    seeds = []
    for item in items:
        match = SEED.match(item)
        if not match or not NUMBER.match(match.group(2)):
            raise RuleError(f"line {number}: can't read seed {item!r}")
        seeds.append((match.group(1).lower(), match.group(2)))
    return seeds


def resolve(path, nets, instances, subckts):
    """Walk path (xa.xb.net) from the bench through the netlist; raises RuleError where it breaks."""
    parts = path.split(".")
    if len(parts) == 1:
        if parts[0] not in nets:
            raise RuleError(f"v({path}) is no net of the bench")
        return
    top = instances.get(parts[0])
    if top is None:
        raise RuleError(f"v({path}): the bench has no instance {parts[0]}")
    cell = top
    for name in parts[1:-1]:
        subckt = subckts.get(cell)
        if subckt is None:
            raise RuleError(f"v({path}): the netlist defines no subcircuit {cell}")
        found = [inst for inst in subckt.instances if inst.name.lower() == name]
        if not found:
            raise RuleError(f"v({path}): {cell} has no instance {name}")
        cell = found[0].model.lower()
    subckt = subckts.get(cell)
    if subckt is None:
        raise RuleError(f"v({path}): the netlist defines no subcircuit {cell}")
    inner = {port.lower() for port in subckt.ports}
    for inst in subckt.instances:
        inner.update(net.lower() for net in inst.nets)
    if parts[-1] not in inner:
        raise RuleError(f"v({path}): {cell} has no net {parts[-1]}")
