from pathlib import Path

from cayldo import report

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["tt", "ss_hot_low", "ff_hot_high"]


def test_pass_resistance_is_within_its_locked_limit_at_every_corner():
    report.judge("prims", "pass_resistance", CORNERS, ROOT)


def test_ldo_report_exists_and_is_fresh():
    ldo = report.load("ldo", ROOT)
    assert ldo.name == "ldo"
    assert ldo.data["checks"]
