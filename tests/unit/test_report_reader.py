import os
import shutil
import time
import tomllib
from pathlib import Path

import pytest

from cayldo import report

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "report"
ROW = "pass_resistance"


def assemble(case, root):
    """A project root with the real prims configuration, two built views and one case's report."""
    for name in ("prims.toml", "prims.limits.toml"):
        (root / "signoff").mkdir(exist_ok=True)
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    built = time.time() - 1000
    for path in (root / "build" / "gds" / "cell.gds", root / "build" / "spice" / "cell.spice"):
        path.parent.mkdir(parents=True)
        path.write_text("a built view\n")
        os.utime(path, (built, built))
    offsets = {"report": 10, "values": 10}
    if (CASES / case / "mtimes.toml").exists():
        offsets |= tomllib.loads((CASES / case / "mtimes.toml").read_text())
    folder = root / "build" / "signoff" / "prims"
    for source, target, key in (("report.json", folder / "report.json", "report"),
                                ("values.csv", folder / "spec" / "values.csv", "values")):
        if (CASES / case / source).exists():
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case / source, target)
            os.utime(target, (built + offsets[key], built + offsets[key]))
    return root


def judge(root):
    """What tests/report asks of prims: pass_resistance at every corner, within its locked limit."""
    return report.judge("prims", ROW, ["tt", "ss_hot_low", "ff_hot_high"], root)


def test_good_report_is_read(tmp_path):
    root = assemble("good", tmp_path)
    assert judge(root) == 8444.86
    loaded = report.load("prims", root)
    assert loaded.corners == ["tt", "ss_hot_low", "ff_hot_high"]
    assert loaded.value_at(ROW) == {"tt": [5270.39], "ss_hot_low": [8444.86], "ff_hot_high": [5230.0]}
    assert loaded.unit(ROW) == "ohm um"


def test_a_row_with_its_own_corners_needs_only_those(tmp_path):
    loaded = report.load("prims", assemble("good", tmp_path))
    assert loaded.value_at("pass_leakage") == {"ff_hot_high": [19.395]}


def test_a_row_missing_from_the_configuration_fails(tmp_path):
    loaded = report.load("prims", assemble("good", tmp_path))
    with pytest.raises(report.ReportError, match="no spec row"):
        loaded.value_at("pass_resistance_typo")


@pytest.mark.parametrize("case,words", [
    ("missing_report", "report.json is missing"),
    ("missing_values", "values.csv is missing"),
    ("garbled_json", "can't be read"),
    ("not_a_report", "not a signoff report"),
    ("other_name", "report of 'ldo'"),
    ("stale", "older than"),
    ("missing_corner", "no value of pass_resistance at ff_hot_high"),
    ("garbled_values", "line 4 can't be read"),
    ("wrong_header", "header"),
    ("past_limit", "past the limit"),
])
def test_bad_report_fails(tmp_path, case, words):
    root = assemble(case, tmp_path)
    with pytest.raises(report.ReportError, match=words):
        judge(root)


def test_a_report_with_nothing_built_fails(tmp_path):
    root = assemble("good", tmp_path)
    shutil.rmtree(root / "build" / "gds")
    shutil.rmtree(root / "build" / "spice")
    with pytest.raises(report.ReportError, match="no file under"):
        report.load("prims", root)


def test_a_built_view_newer_than_the_report_fails(tmp_path):
    root = assemble("good", tmp_path)
    later = time.time()
    os.utime(root / "build" / "spice" / "cell.spice", (later, later))
    with pytest.raises(report.ReportError, match="older than"):
        report.load("prims", root)


def test_a_missing_configuration_fails(tmp_path):
    root = assemble("good", tmp_path)
    (root / "signoff" / "prims.limits.toml").unlink()
    with pytest.raises(report.ReportError, match="can't be read"):
        report.load("prims", root)
    with pytest.raises(report.ReportError, match="can't be read"):
        judge(root)


def test_a_unit_unlike_the_locked_one_fails(tmp_path):
    root = assemble("good", tmp_path)
    table = root / "build" / "signoff" / "prims" / "spec" / "values.csv"
    stamp = table.stat().st_mtime_ns
    table.write_text(table.read_text().replace("ohm um", "ohm"))
    os.utime(table, ns=(stamp, stamp))
    with pytest.raises(report.ReportError, match="locked in ohm um"):
        judge(root)
