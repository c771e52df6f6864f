from dataclasses import dataclass
from pathlib import Path

import pytest

from cayldo import cells


@dataclass
class Built:
    generator: object
    params: object
    drawn: object
    gds: Path
    spice: Path


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every reference cell written once, with what its layout() reported."""
    out = tmp_path_factory.mktemp("cells")
    result = {}
    for name, (generator, params) in cells.CELLS.items():
        gds, spice = cells.write(generator, params, out)
        result[name] = Built(generator, params, generator.layout(params), Path(gds), Path(spice))
    return result
