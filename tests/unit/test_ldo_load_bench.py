import cmath
import math

import pytest

from bench_runner import ROOT, BenchError, run as run_deck, with_params

DECK = ROOT / "benches" / "ldo" / "load.sp"
CASES = ROOT / "tests" / "cases" / "ldo_load"
WANTED = ("undershoot_mv", "overshoot_mv")


def run(case, tmp_path, **params):
    """The load deck on a stand-in, with the stand-in's defaults replaced as given."""
    return run_deck(DECK, with_params(CASES / case, tmp_path, **params), tmp_path, WANTED)


@pytest.mark.parametrize("first, second", [(10, 4), (4, 10)])
def test_each_edge_reads_the_resistance_behind_it(tmp_path, first, second):
    figures = run("switched.spice", tmp_path, rfirst=first, rsecond=second)

    # 4.9 mA through the resistance at each edge, settled long before the next
    assert figures["undershoot_mv"] == pytest.approx(4.9e-3 * first * 1e3, abs=0.05)
    assert figures["overshoot_mv"] == pytest.approx(4.9e-3 * second * 1e3, abs=0.05)


def ramp_response(resistance, inductance, capacitance):
    """Voltage across (R + sL) || 1/(sC) driven by a current ramp of 1 A/s from t = 0."""
    a, b = inductance * capacitance, resistance * capacitance
    root = cmath.sqrt(b * b - 4 * a)
    poles = ((-b + root) / (2 * a), (-b - root) / (2 * a))

    def response(t):
        if t <= 0:
            return 0.0
        value = resistance * t + inductance - resistance ** 2 * capacitance
        for pole, other in (poles, poles[::-1]):
            value += ((resistance + pole * inductance) / (a * (pole - other) * pole ** 2)
                      * cmath.exp(pole * t)).real
        return value
    return response


def test_ringing_source_reads_its_peak_not_its_final_drop(tmp_path):
    figures = run("ring.spice", tmp_path)

    # 4.9 mA in 100 ns into 20 ohm, 1 uH and 100 pF, worked from the ramp response
    response = ramp_response(20, 1e-6, 100e-12)
    assert abs(response(1e-15)) < 1e-12
    slope = 4.9e-3 / 100e-9
    peak_mv = max(slope * (response(k * 0.01e-9) - response(k * 0.01e-9 - 100e-9))
                  for k in range(100000)) * 1e3
    assert peak_mv > 4.9e-3 * 20 * 1e3 * 1.5

    # the 5 ns step ceiling reads a 63 ns ring about 1% high
    assert figures["undershoot_mv"] == pytest.approx(peak_mv, rel=0.02)
    assert figures["overshoot_mv"] == pytest.approx(peak_mv, rel=0.02)


def test_output_stuck_at_vin_prints_no_figure(tmp_path):
    with pytest.raises(BenchError, match="VOUT before the rising step is 5\\d\\d.\\d+ mV from 1.2 V"):
        run("stuck_high.spice", tmp_path)


@pytest.mark.parametrize("first, second", [(1.2175, 1.1825), (1.1825, 1.2175)])
def test_levels_just_inside_the_bound_read_both_steps(tmp_path, first, second):
    figures = run("level.spice", tmp_path, first=first, second=second)

    # 4.9 mA through 1 ohm at each edge; the source's move at 15 us lies inside
    # the window of the undershoot, and counts where it goes down
    least = min(first - 4.9e-3, second)
    assert figures["undershoot_mv"] == pytest.approx((first - least) * 1e3, abs=0.05)
    assert figures["overshoot_mv"] == pytest.approx(4.9, abs=0.05)


@pytest.mark.parametrize("first", [1.2185, 1.1815])
def test_level_just_past_the_bound_before_the_rising_step_fails(tmp_path, first):
    with pytest.raises(BenchError, match=r"VOUT before the rising step is 18\.[45]\d* mV"):
        run("level.spice", tmp_path, first=first)


@pytest.mark.parametrize("second", [1.2185, 1.1815])
def test_level_just_past_the_bound_before_the_falling_step_fails(tmp_path, second):
    with pytest.raises(BenchError, match=r"VOUT before the falling step is 18\.[45]\d* mV"):
        run("level.spice", tmp_path, second=second)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="ldo"):
        run("renamed.spice", tmp_path)


def test_garbled_stand_in_fails(tmp_path):
    with pytest.raises(BenchError):
        run("garbled.spice", tmp_path)
