import pytest

from bench_runner import ROOT, BenchError, run as run_deck

DECK = ROOT / "benches" / "prims" / "headroom.sp"
CASES = ROOT / "tests" / "cases" / "headroom_bench"
KIT = {"vsg_sense_mv": ("sense_ua", 2.5), "vsg_sense_vin_mv": ("sense_vin_ua", 2.5),
       "vsg_sense_shunt_mv": ("sense_shunt_ua", 0.385), "vsg_sense_idle_mv": ("sense_idle_ua", 0.031),
       "vgs_mirror_mv": ("mirror_ua", 2.5), "vsg_pull_mv": ("pull_ua", 2.5), "vsg_load_mv": ("load_ua", 0.375),
       "vgs_follow_mv": ("follow_ua", 0.5), "vsg_bias_mv": ("bias_ua", 0.5)}
WANTED = ("vgs_pair_mv", *KIT, "gm_sense_us")


def run(case, tmp_path):
    """The headroom deck on a stand-in of the native pair, with the kit's tt models."""
    return run_deck(DECK, CASES / case, tmp_path, WANTED, models=True)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run("pair.spice", tmp_path_factory.mktemp("headroom"))


def test_pair_reads_its_gate_source_drop(figures):
    # 0.375 uA a side over 5 uA/V
    assert figures["vgs_pair_mv"] == pytest.approx(1000 * (0.21 + 0.375 / 5), rel=1e-5)


LOW = ("vgs_follow_mv", "vsg_sense_shunt_mv", "vsg_sense_idle_mv")


@pytest.mark.parametrize("name", [name for name in KIT if name not in LOW])
def test_kit_device_levels_are_sane_at_tt(figures, name):
    assert 200 < figures[name] < 800


@pytest.mark.parametrize("name", ["vsg_sense_shunt_mv", "vsg_sense_idle_mv"])
def test_sense_device_at_small_currents_sits_under_its_level_at_2p5_ua(figures, name):
    # the short channel in saturation leaves only a small or even negative VSG
    assert -300 < figures[name] < figures["vsg_sense_mv"]


def test_native_follower_level_is_sane_at_tt(figures):
    # the native device's threshold sits near 0 V, so its level may be either side of it
    assert -200 < figures["vgs_follow_mv"] < 300


def test_each_kit_device_carries_its_bench_current_at_the_printed_level(figures, tmp_path):
    levels = tmp_path / "levels.spice"
    levels.write_text("".join(f".param {name} = {figures[name]}\n" for name in KIT))
    currents = run_deck(CASES / "levels.sp", levels, tmp_path,
                        [current for current, _ in KIT.values()] + ["gm_dc_us"], models=True)
    for current, expected_ua in KIT.values():
        assert currents[current] == pytest.approx(expected_ua, rel=1e-3)

    # the bench's AC figure against a DC step of the same diode, both gm + gds
    assert figures["gm_sense_us"] == pytest.approx(currents["gm_dc_us"], rel=0.01)


def test_pair_without_current_prints_no_drop(tmp_path):
    figures = run_deck(DECK, CASES / "open.spice", tmp_path, KIT, models=True)
    assert "vgs_pair_mv" not in figures


def test_missing_pair_fails(tmp_path):
    with pytest.raises(BenchError, match="pair_nvt_w8_l0p9_abba"):
        run("renamed.spice", tmp_path)

