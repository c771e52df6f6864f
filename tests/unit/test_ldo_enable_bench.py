import math

import pytest

from bench_runner import ROOT, BenchError, run as run_deck, with_params

DECK = ROOT / "benches" / "ldo" / "enable.sp"
CASES = ROOT / "tests" / "cases" / "ldo_enable"
WANTED = ("settle_us",)

# the stand-ins follow EN's 1 ns ramp, which delays a slow response by 0.5 ns
RAMP_DELAY_US = 0.5e-3


def run(case, tmp_path, rload=None, **params):
    """The enable deck on a stand-in, with the stand-in's defaults and rload replaced as given."""
    deck, stand_in = DECK, CASES / case
    if rload is not None:
        text = DECK.read_text()
        assert text.count(".param rload = 1g\n") == 1
        deck = tmp_path / "enable.sp"
        deck.write_text(text.replace(".param rload = 1g\n", f".param rload = {rload}\n"))
    return run_deck(deck, with_params(stand_in, tmp_path, **params), tmp_path, WANTED)


def test_exponential_rise_settles_in_ln_100_time_constants(tmp_path):
    figures = run("rise.spice", tmp_path)

    # 5 kohm into 100 pF, and the band is 1% of the final value
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(100) + RAMP_DELAY_US, rel=1e-3)


def test_stuck_bias_with_240_ohm_fails(tmp_path):
    with pytest.raises(BenchError, match="mV from 1.2 V"):
        run("stuck.spice", tmp_path, rload=240)


def test_stuck_bias_would_settle_without_the_final_value_check(tmp_path):
    text = DECK.read_text()
    assert text.count("if final_error_mv gt 18") == 2
    deck = tmp_path / "unchecked.sp"
    deck.write_text(text.replace("if final_error_mv gt 18", "if final_error_mv gt 1e6")
                    .replace(".param rload = 1g\n", ".param rload = 240\n"))
    figures = run_deck(deck, CASES / "stuck.spice", tmp_path, WANTED)

    # 240 ohm into 100 pF settles to 12 mV within 4.6 time constants
    assert figures["settle_us"] == pytest.approx(240 * 100e-12 * math.log(100) * 1e6, rel=0.2)


@pytest.mark.parametrize("vset", [1.2185, 1.1815])
def test_final_value_just_past_18_mv_fails(tmp_path, vset):
    with pytest.raises(BenchError, match="mV from 1.2 V"):
        run("rise.spice", tmp_path, vset=vset)


@pytest.mark.parametrize("vset", [1.2175, 1.1825])
def test_final_value_just_inside_18_mv_passes(tmp_path, vset):
    figures = run("rise.spice", tmp_path, vset=vset)
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(100) + RAMP_DELAY_US, rel=1e-3)


def test_resistive_load_reaches_the_output(tmp_path):
    # 5 kohm against 12 kohm leaves VOUT at 0.85 V
    with pytest.raises(BenchError, match="mV from 1.2 V"):
        run("rise.spice", tmp_path, rload="12k")


def ringing_exit_us(rdamp):
    """Last time the analytic step response of rdamp, 250 uH and 100 pF is outside 1% of its value at 20 us."""
    decay = rdamp / (2 * 250e-6)
    natural = math.sqrt(1 / (250e-6 * 100e-12) - decay ** 2)

    def vout(t):
        return 1.2 * (1 - math.exp(-decay * t) * (math.cos(natural * t)
                                                   + decay / natural * math.sin(natural * t)))

    final = vout(20e-6)
    outside = lambda t: abs(vout(t) - final) > 0.01 * final
    t = 20e-6
    while not outside(t):
        t -= 1e-9
    low, high = t, t + 1e-9
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if outside(middle) else (low, middle)
    return low * 1e6, vout(low) > final


@pytest.mark.parametrize("rdamp, above", [(300, True), (320, False)])
def test_ringing_takes_the_last_exit_from_the_band(tmp_path, rdamp, above):
    expected, exit_above = ringing_exit_us(rdamp)
    assert exit_above == above
    figures = run("ring.spice", tmp_path, rdamp=rdamp)
    assert figures["settle_us"] == pytest.approx(expected + RAMP_DELAY_US, abs=0.01)

    # the response leaves the band first within a microsecond of the edge
    assert expected > 5


def test_output_charged_before_the_edge_fails(tmp_path):
    with pytest.raises(BenchError, match="already within 1%"):
        run("awake.spice", tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="ldo"):
        run("renamed.spice", tmp_path)


def test_garbled_stand_in_fails(tmp_path):
    with pytest.raises(BenchError):
        run("garbled.spice", tmp_path)
