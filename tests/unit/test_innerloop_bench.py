import math

import pytest

from bench_runner import ROOT, BenchError, run as run_deck

DECK = ROOT / "benches" / "prims" / "innerloop.sp"
CASES = ROOT / "tests" / "cases" / "innerloop_bench"
WANTED = ("mc_ua", "gmp_ms", "cg_pf", "gout_us", "chain_us", "w0_rad_s", "lag_w0_deg", "err_mv",
          "pm_deg")


def run(case, tmp_path):
    """The inner-loop deck on a stand-in pass array, with the kit's tt models for the chain."""
    return run_deck(DECK, CASES / case, tmp_path, WANTED, models=True)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run("pass.spice", tmp_path_factory.mktemp("innerloop"))


def test_pass_figures_are_those_of_the_stand_in(figures):
    # 100 uA into 1.2 V from 1.8 V: 30 uA in the resistor, 70 uA in the channel
    overdrive = math.sqrt(70e-6 / 1e-3)
    assert figures["gmp_ms"] == pytest.approx(2 * 1e-3 * overdrive * 1e3, rel=1e-2)
    assert figures["cg_pf"] == pytest.approx(0.3, rel=1e-3)
    # 20 kohm and the divider's 1.2 Mohm
    assert figures["gout_us"] == pytest.approx(1e6 / 20e3 + 1e6 / 1.2e6, rel=1e-3)


def test_sense_device_carries_its_share_of_the_pull_down(figures):
    # 0.25 uA and 8 times the 1/36 replica above 0.83 uA, over 8
    assert figures["mc_ua"] == pytest.approx((0.25 + 8 * (100 / 36 - 0.83)) / 8, rel=1e-2)


def test_speed_and_ramp_error_follow_from_the_printed_figures(figures):
    w0 = math.sqrt(figures["chain_us"] * 1e-6 * figures["gmp_ms"] * 1e-3
                   / (figures["cg_pf"] * 1e-12 * 100e-12))
    assert figures["w0_rad_s"] == pytest.approx(w0, rel=1e-3)
    assert figures["err_mv"] == pytest.approx(4.9e4 / (100e-12 * w0 ** 2) * 1e3, rel=1e-3)
    # the chain of a few kit devices lags a little at w0, and one zero leaves a positive margin
    assert -45 < figures["lag_w0_deg"] < 0
    assert 0 < figures["pm_deg"] < 180


def test_array_that_cannot_carry_the_load_prints_no_figure(tmp_path):
    with pytest.raises(BenchError):
        run("weak.spice", tmp_path)


def test_missing_pass_array_fails(tmp_path):
    with pytest.raises(BenchError, match="pass_array_f7_n36_s6"):
        run("renamed.spice", tmp_path)
