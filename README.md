# CayLdoCells

CayLdoCells is a Python library of SKY130 layout primitives. Each primitive has one generator, which takes one set of parameters and draws the layout with klayout.db and the matching schematic with Hdl21, so the two views cannot drift apart. The library is proven on a capless 1.2 V LDO for a duty-cycled sensor front end on a 1.8 V rail that sags to 1.4 V. A second-order switched-capacitor delta-sigma modulator on the same rail follows in the next release.

## Commands

| Command | What it does |
| --- | --- |
| `make` | makes the venv and builds every GDS and SPICE netlist under build/ |
| `make test` | builds, runs the unit tests and the guard-ring rule deck, runs `signoff run` on every configuration in full, prints signoff/pending, and fails when any of them fails |

`.ci/run` installs what CI needs and calls `make test`. `make greatest` builds the greatest cell that each generator accepts and signs off its layout outside CI (Primitive reference, Greatest sizes).

## Tools

The project needs these tools on the machine: Python 3.11 (the venv is made from it), `signoff`, Magic, Netgen, ngspice and KLayout, and the sky130A process kit in `$PDK_ROOT`. The venv takes hdl21, sky130-hdl21, vlsirtools, klayout and pytest from PyPI at the versions in requirements.txt. A package that the plan names but PyPI no longer serves is replaced by the nearest one that is, and the change is written here.

`signoff` is the project's sign-off. It judges DRC, LVS, extraction and the specification rows on what `make` has built. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cayldo/ | the package: `tech.py` (layers and rule values), `draw.py`, `devices.py` (finger stacks, contacts, a plain wired row, the precision poly resistor), `schematic.py`, `primitives/` (one generator a primitive), `blocks/ldo/` (the LDO as an Hdl21 module), `checks/` (the guard-ring rule deck), `cells.py` (the reference cells, the greatest cells and the blocks that are built) |
| benches/prims/ | characterisation decks of the primitives |
| benches/ldo/ | the LDO's nine benches, which signoff/ldo.toml runs on the cell `ldo` |
| signoff/ | `prims.toml`, `ldo.toml`, `greatest.toml` (run by `make greatest` only), copies of the locked limits, `pending` |
| tests/ | pytest: `unit/` on the built views before sign-off, `cases/` for inputs written here, `faults/` for the planted-fault patches that signoff applies to a copy |
| doc/ | primitive reference, the project's review table (design_review.rst) and the LDO notes |

## Open items

signoff/pending lists every row that fails in a run and every part of the plan that is not built yet. No release is tagged while it holds a row.
