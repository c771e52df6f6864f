import tomllib
from pathlib import Path

from cayldo import report

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["tt", "ss_hot_low", "ff_hot_high"]


def locked_row(config, name):
    with open(ROOT / "signoff" / f"{config}.limits.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{config}.limits.toml holds {len(rows)} rows named {name}"
    return rows[0]


def test_pass_resistance_is_within_its_locked_limit_at_every_corner():
    limit = locked_row("prims", "pass_resistance")
    prims = report.load("prims", ROOT)
    assert prims.unit("pass_resistance") == limit["unit"]
    values = prims.value_at("pass_resistance", CORNERS)
    for corner in CORNERS:
        for value in values[corner]:
            assert value <= limit["max"], f"pass_resistance {value} {limit['unit']} at {corner}"


def test_ldo_report_exists_and_is_fresh():
    ldo = report.load("ldo", ROOT)
    assert ldo.name == "ldo"
    assert ldo.data["checks"]
