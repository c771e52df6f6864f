import pytest

from bench_runner import ROOT, BenchError, run as run_deck

DECK = ROOT / "benches" / "prims" / "passswing.sp"
CASES = ROOT / "tests" / "cases" / "passswing_bench"
WANTED = ("vg_light_v", "vg_heavy_v", "swing_mv", "gm_light_ms", "cg_light_pf", "islew_peak_ua",
          "qg_pc", "islew_ua")


def run(case, tmp_path, wanted=WANTED):
    """The gate swing deck on an ideal stand-in of the pass array, VIN at 1.8 V."""
    return run_deck(DECK, CASES / case, tmp_path, wanted)


def test_levels_between_sweep_points_and_level_dependent_charge(tmp_path):
    figures = run("between.spice", tmp_path)

    # source-gate voltage for 0.1 mA, 0.5 mS x 0.1994 V + 0.5 mS x 0.0006 V
    light = 0.5004
    # 0.1008 mA at the 10 mS knee, then 4.8992 mA more
    heavy = 0.5012 + 4.8992e-3 / 10e-3
    assert figures["vg_light_v"] == pytest.approx(1.8 - light, abs=2e-6)
    assert figures["vg_heavy_v"] == pytest.approx(1.8 - heavy, abs=2e-6)
    assert figures["swing_mv"] == pytest.approx(1000 * (heavy - light), rel=1e-5)
    assert figures["gm_light_ms"] == pytest.approx(1.0, rel=1e-5)

    capacitance_pf = 4 + 10 * light
    assert figures["cg_light_pf"] == pytest.approx(capacitance_pf, rel=1e-5)
    # 4.9 mA in 100 ns over 1 mS moves the gate at 49 V/us
    assert figures["islew_peak_ua"] == pytest.approx(capacitance_pf * 49, rel=1e-5)

    charge_pc = 4 * (heavy - light) + 5 * (heavy ** 2 - light ** 2)
    assert figures["qg_pc"] == pytest.approx(charge_pc, rel=2e-4)
    assert figures["islew_ua"] == pytest.approx(charge_pc * 1e-12 / 100e-9 * 1e6, rel=2e-4)


def test_levels_on_sweep_points(tmp_path):
    figures = run("on_point.spice", tmp_path)
    assert figures["vg_light_v"] == pytest.approx(1.8 - 0.4, abs=2e-6)
    assert figures["vg_heavy_v"] == pytest.approx(1.8 - 0.98, abs=2e-6)
    assert figures["swing_mv"] == pytest.approx(580, rel=1e-5)
    assert figures["gm_light_ms"] == pytest.approx(1.0, rel=1e-5)
    assert figures["cg_light_pf"] == pytest.approx(10, rel=1e-5)
    assert figures["islew_peak_ua"] == pytest.approx(490, rel=1e-5)
    assert figures["qg_pc"] == pytest.approx(5.8, rel=2e-4)
    assert figures["islew_ua"] == pytest.approx(58, rel=2e-4)


def test_array_short_of_full_load_prints_no_figure(tmp_path):
    assert run("weak.spice", tmp_path, ()) == {}
    with pytest.raises(BenchError):
        run("weak.spice", tmp_path)


def test_array_above_light_load_with_the_gate_on_vin_prints_no_figure(tmp_path):
    assert run("leaky.spice", tmp_path, ()) == {}
    with pytest.raises(BenchError):
        run("leaky.spice", tmp_path)


def test_missing_pass_array_fails(tmp_path):
    with pytest.raises(BenchError, match="pass_array_f7_n36_s6"):
        run("renamed.spice", tmp_path)


def test_garbled_stand_in_fails(tmp_path):
    with pytest.raises(BenchError):
        run("garbled.spice", tmp_path)
