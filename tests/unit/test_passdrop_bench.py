import pytest

from bench_runner import ROOT, BenchError, run as run_deck

DECK = ROOT / "benches" / "prims" / "passdrop.sp"
CASES = ROOT / "tests" / "cases" / "passdrop_bench"
WANTED = ("drop_mv", "wmin_um", "wmin_50_um", "ron_ohm_um", "drop_5m_mv", "drop_5m_50_mv")


def run(case, tmp_path, wanted=WANTED):
    """The dropout deck on an ideal stand-in of the pass array."""
    return run_deck(DECK, CASES / case, tmp_path, wanted)


def test_widths_follow_the_current_at_each_gate_level(tmp_path):
    figures = run("overdrive.spice", tmp_path)

    # VIN 1.388 V, drain 1.188 V + 5 mA x 1 ohm
    drop = 1.388 - 1.193
    assert figures["drop_mv"] == pytest.approx(1000 * drop, rel=1e-5)

    # overdrive over 0.288 V is 1.0 V with the gate at 0.1 V and 1.05 V at 0.05 V
    current_high_gate = 0.05 * drop * 1.0
    current_low_gate = 0.05 * drop * 1.05
    assert figures["wmin_um"] == pytest.approx(252 * 5e-3 / current_high_gate, rel=1e-5)
    assert figures["wmin_50_um"] == pytest.approx(252 * 5e-3 / current_low_gate, rel=1e-5)
    assert figures["ron_ohm_um"] == pytest.approx(252 * drop / current_high_gate, rel=1e-5)

    # the loaded copy carries 5 mA through 50 mS and 52.5 mS of channel; its drain
    # is a current-fed node, which the sweep settles only to ngspice's reltol of 1.3 V
    assert figures["drop_5m_mv"] == pytest.approx(1000 * 5e-3 / 0.05, abs=1.3)
    assert figures["drop_5m_50_mv"] == pytest.approx(1000 * 5e-3 / 0.0525, abs=1.3)


def test_array_without_current_prints_no_width(tmp_path):
    figures = run("no_current.spice", tmp_path, ("drop_mv",))
    assert not {"wmin_um", "wmin_50_um", "ron_ohm_um", "drop_5m_mv", "drop_5m_50_mv"} & set(figures)
    with pytest.raises(BenchError):
        run("no_current.spice", tmp_path)


def test_missing_pass_array_fails(tmp_path):
    with pytest.raises(BenchError, match="pass_array_f7_n36_s6"):
        run("renamed.spice", tmp_path)


def test_garbled_stand_in_fails(tmp_path):
    with pytest.raises(BenchError):
        run("garbled.spice", tmp_path)
