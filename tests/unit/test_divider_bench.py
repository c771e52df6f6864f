import re

import pytest

from bench_runner import ROOT, BenchError, run as run_deck
from cayldo import cells

DECK = ROOT / "benches" / "prims" / "divider.sp"
CASES = ROOT / "tests" / "cases" / "divider_bench"
FIGURES = ("ratio_error_pct", "total_kohm", "ohm_sq", "small_error_pct", "small_total_kohm")


def run(case, tmp_path):
    """The divider deck on ideal stand-ins of both references."""
    return run_deck(DECK, CASES / case, tmp_path, ("mid_v", "mid_small_v"))


def deck_value(name):
    """A value that the deck's control block sets with let, evaluated."""
    match = re.search(rf"^let {name} = ([\d.]+) \* ([\d.]+) / ([\d.]+)$|^let {name} = ([\d.]+) / ([\d.]+)$",
                      DECK.read_text(), re.MULTILINE)
    assert match, f"the deck sets no {name}"
    if match.group(1):
        return float(match.group(1)) * float(match.group(2)) / float(match.group(3))
    return float(match.group(4)) / float(match.group(5))


def test_equal_arms_read_zero_by_hand(tmp_path):
    figures = run("equal.spice", tmp_path)
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["small_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["total_kohm"] == pytest.approx(1200, rel=1e-4)
    assert figures["small_total_kohm"] == pytest.approx(450, rel=1e-4)
    # 1.2 Mohm over 16 units of 23.78 um by 0.69 um
    assert figures["ohm_sq"] == pytest.approx(1.2e6 / (16 * 23.78 / 0.69), rel=1e-4)


@pytest.mark.parametrize("case,sign", [("upper_larger.spice", -1), ("lower_larger.spice", 1)])
def test_unequal_arms_read_their_sign_in_both_orders(case, sign, tmp_path):
    figures = run(case, tmp_path)
    # MID / TOP is 600/1206 against 1/2, or 606/1206
    assert figures["ratio_error_pct"] == pytest.approx(sign * 100 * 6 / 1206, rel=1e-4)
    small = (300 / 451.5) if sign < 0 else (303 / 453)
    assert figures["small_error_pct"] == pytest.approx(100 * (small / (2 / 3) - 1), rel=1e-4)


@pytest.mark.parametrize("case", ["mid_shorted.spice", "top_open.spice"])
def test_broken_divider_prints_no_figure(case, tmp_path):
    figures = run(case, tmp_path)
    for name in ("ratio_error_pct", "total_kohm", "ohm_sq"):
        assert name not in figures
    assert figures["small_error_pct"] == pytest.approx(0, abs=1e-9)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(BenchError):
        run("renamed.spice", tmp_path)


def test_deck_counts_the_references_as_built():
    big = cells.CELLS["divider_w0p69_1to1"][1]
    small = cells.CELLS["divider_w0p35_1to2"][1]
    assert deck_value("squares") == pytest.approx(big.squares, rel=1e-12)
    assert deck_value("share") == pytest.approx(big.lower / big.units, rel=1e-12)
    assert deck_value("share_small") == pytest.approx(small.lower / small.units, rel=1e-12)
