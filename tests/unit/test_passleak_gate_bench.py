import math

import pytest

from bench_runner import ROOT, BenchError, run as run_deck

DECK = ROOT / "benches" / "prims" / "passleak_gate.sp"
CASES = ROOT / "tests" / "cases" / "passleak_gate_bench"
WANTED = ("leak_0_ua", "leak_5_ua", "leak_10_ua", "leak_20_ua", "leak_10_na_um")


def run(case, tmp_path):
    """The deck of the gate just under VIN on an ideal stand-in of the pass array."""
    return run_deck(DECK, CASES / case, tmp_path, WANTED)


def test_each_point_reads_the_current_at_its_own_gate_level(tmp_path):
    figures = run("exponential.spice", tmp_path)
    for under_mv in (0, 5, 10, 20):
        expected = 2 * math.exp(under_mv / 10)
        assert figures[f"leak_{under_mv}_ua"] == pytest.approx(expected, rel=1e-5)
    assert figures["leak_10_na_um"] == pytest.approx(2 * math.e * 1000 / 252, rel=1e-5)


def test_missing_pass_array_fails(tmp_path):
    with pytest.raises(BenchError, match="pass_array_f7_n36_s6"):
        run("renamed.spice", tmp_path)


def test_garbled_stand_in_fails(tmp_path):
    with pytest.raises(BenchError):
        run("garbled.spice", tmp_path)
