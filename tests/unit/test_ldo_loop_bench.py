import cmath
import math

import pytest

from bench_runner import ROOT, BenchError, run as run_deck

DECK = ROOT / "benches" / "ldo" / "loop.sp"
CASES = ROOT / "tests" / "cases" / "ldo_loop"
WANTED = ("pm_deg", "gm_db", "ugf_hz", "gm_hz")


def run(case, tmp_path, wanted=WANTED, deck=DECK):
    """The loop deck on a stand-in of the LDO."""
    return run_deck(deck, CASES / case, tmp_path, wanted)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def stages(s, first=None, second=None, fourth=None, output=0.1e-3, reverse=0.0):
    """Loop gain of the transconductance stand-ins at s, worked from their elements.

    The forward transadmittance g from VSNS to the current drawn from VOUT sees
    200 kohm and the bench's 100 pF on VOUT and 200 kohm on VSNS. A reverse
    capacitor from a buffered VOUT into VSNS adds h = s C to VSNS's admittance and
    feeds VSNS from VOUT, and Tian's loop gain is then (g - h) / (Y_VOUT + Y_VSNS).
    """
    first = parallel(10e3, 1 / (s * 0.333333e-12)) if first is None else first(s)
    second = parallel(10e3, 1 / (s * 0.1e-12)) if second is None else second(s)
    forward = 1e-3 * first * 1e-3 * second * output
    if fourth is not None:
        forward *= 1e-3 * fourth(s)
    driven = 1 / 200e3 + s * 100e-12
    sensed = 1 / 200e3 + s * reverse
    return (forward - s * reverse) / (driven + sensed)


def wrapped(margin):
    return margin - 360 * math.ceil((margin - 180) / 360)


def crossings(loop):
    """Every unity-gain crossing as (margin, f) and every -180 deg crossing as (margin, f).

    As in the bench, each phase margin is taken into (-180, 180], and a crossing
    of any odd multiple of 180 deg counts as one of -180 deg.
    """
    def gain(f):
        return abs(loop(2j * math.pi * f))

    def bisect(low, high, above):
        for _ in range(60):
            middle = math.sqrt(low * high)
            if above(middle) == above(low):
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    unity, inverted = [], []
    phase = math.degrees(cmath.phase(loop(2j * math.pi)))
    low = 1.0
    for k in range(1, 26001):
        high = 10 ** (k / 2000)
        step = math.degrees(cmath.phase(loop(2j * math.pi * high) / loop(2j * math.pi * low)))

        def phase_at(f, base=phase, start=low):
            return base + math.degrees(cmath.phase(loop(2j * math.pi * f) / loop(2j * math.pi * start)))

        if (gain(low) >= 1) != (gain(high) >= 1):
            f = bisect(low, high, lambda x: gain(x) >= 1)
            unity.append((wrapped(180 + phase_at(f)), f))
        turns = [math.floor((x + 180) / 360) for x in (phase, phase + step)]
        if turns[0] != turns[1]:
            f = bisect(low, high, lambda x: phase_at(x) >= 180 * sum(turns))
            inverted.append((-20 * math.log10(gain(f)), f))
        phase += step
        low = high
    return unity, inverted


def swept(loop):
    """Margins at the unity-gain crossings from the bench's own points and cph, before any wrap."""
    points = [loop(2j * math.pi * 10 ** (k / 100)) for k in range(1301)]
    phase = [math.degrees(cmath.phase(points[0]))]
    for low, high in zip(points, points[1:]):
        phase.append(phase[-1] + math.degrees(cmath.phase(high / low)))
    margins = []
    for k in range(1300):
        a, b = (20 * math.log10(abs(x)) for x in points[k:k + 2])
        if (a >= 0) != (b >= 0):
            margins.append(180 + phase[k] + a / (a - b) * (phase[k + 1] - phase[k]))
    return margins


def tank(s):
    """The 1 kohm and ringing tank of the stage in resonance.spice and rise_lag.spice."""
    return 1e3 + parallel(10e-3 + s * 100e-3, 1 / (s * 1e-9))


def resonance(s):
    return stages(s, second=lambda x: parallel(10e3, 1 / (x * 1e-12)), fourth=tank)


def rise_lag(s):
    return stages(s, fourth=lambda x: tank(x) * (1001 / (1 + x * 1e-6) - 1000), output=50e-9)


def check(figures, loop, gain=True):
    unity, inverted = crossings(loop)
    margin, frequency = min(unity)
    assert figures["pm_deg"] == pytest.approx(margin, abs=2)
    assert figures["ugf_hz"] == pytest.approx(frequency, rel=0.05)
    if gain:
        assert figures["gm_db"] == pytest.approx(min(inverted)[0], abs=0.5)
        assert figures["gm_hz"] == pytest.approx(min(inverted)[1], rel=0.05)
    return unity, inverted


def test_three_stage_loop_reads_its_margins(tmp_path):
    unity, inverted = check(run("three_pole.spice", tmp_path), stages)

    # DC gain 1000 on the output pole of 1e5 rad/s crosses near 1e8 rad/s, and the
    # poles at 3e8 and 1e9 rad/s take about 24 deg from 90
    margin, frequency = unity[0]
    assert len(unity) == 1 and len(inverted) == 1
    assert 2 * math.pi * frequency == pytest.approx(1e8, rel=0.1)
    assert margin == pytest.approx(90 - math.degrees(math.atan(1 / 3) + math.atan(0.1)), abs=2)


def test_reverse_path_reads_tians_loop_gain(tmp_path):
    def loop(s):
        return stages(s, reverse=20e-12)

    check(run("reverse.spice", tmp_path), loop)

    # the null double-injection gain (g + h) / (Y_VOUT + Y_VSNS - 2 h) is another
    # loop gain, and this case sets the two more than 2 deg apart
    def double_injection(s):
        h = s * 20e-12
        return (stages(s) * (2 / 200e3 + s * 100e-12) + h) / (2 / 200e3 + s * 100e-12 - h)

    assert abs(min(crossings(double_injection)[0])[0] - min(crossings(loop)[0])[0]) > 2


@pytest.mark.parametrize("case, second, side", [
    ("margin_44.spice", 0.715e-12, -1),
    ("margin_46.spice", 0.635e-12, 1),
])
def test_margin_just_past_the_limit_reads_as_such(tmp_path, case, second, side):
    def loop(s):
        return stages(s, second=lambda x: parallel(10e3, 1 / (x * second)))

    figures = run(case, tmp_path)
    unity, _ = check(figures, loop)
    assert len(unity) == 1 and figures["pm_deg"] == pytest.approx(unity[0][0], abs=0.3)
    assert (figures["pm_deg"] - 45) * side > 0.5


def test_pair_that_turns_the_sweep_reads_its_margin_within_a_turn(tmp_path):
    figures = run("resonance.spice", tmp_path, ("pm_deg", "ugf_hz"))
    unity, _ = check(figures, resonance, gain=False)

    # on the bench's points the unwrapped phase at the crossing is a turn high,
    # and the tank gives back its phase, so the margin is that of the same loop
    # without it, under 45 deg
    without = crossings(lambda s: stages(s, second=lambda x: parallel(10e3, 1 / (x * 1e-12))))[0]
    margins = swept(resonance)
    assert len(unity) == 1 and len(margins) == 1
    assert margins[0] == pytest.approx(figures["pm_deg"] + 360, abs=2)
    assert figures["pm_deg"] == pytest.approx(without[0][0], abs=1.5)
    assert 30 < figures["pm_deg"] < 45


def test_least_wrapped_margin_at_the_first_of_two_crossings(tmp_path):
    def loop(s):
        return stages(s, fourth=lambda x: parallel(0.5 + x * 0.5e-3, 1e3))

    unity, _ = check(run("rise_lead.spice", tmp_path), loop)

    # the rise through 1 leads by about 59 deg, 239 deg from -180 deg unwrapped,
    # which would have made the second crossing the least
    assert len(unity) == 2 and min(unity) == unity[0]
    assert unity[0][0] == pytest.approx(-121, abs=2) and unity[1][0] > 60
    margins = swept(loop)
    assert margins[0] > 180 and min(margins) == margins[1]


def test_least_wrapped_margin_at_the_last_of_two_crossings(tmp_path):
    figures = run("rise_lag.spice", tmp_path, ("pm_deg", "ugf_hz"))
    unity, _ = check(figures, rise_lag, gain=False)

    # the rise through 1 lags on the right-half-plane zero, and the fall is read
    # a turn high, which would have made the first crossing the least
    assert len(unity) == 2 and min(unity) == unity[-1]
    assert unity[0][0] > 90 and unity[1][0] == pytest.approx(-102, abs=3)
    margins = swept(rise_lag)
    assert margins[1] > 180 and min(margins) == margins[0]


@pytest.mark.xfail(raises=(AssertionError, BenchError),
                   reason="a pair that rings between two points of the sweep turns the sampled "
                   "phase by about 180 deg in one step, and the bench counts a crossing of "
                   "an odd multiple of 180 deg at that step that the loop does not have "
                   "(resonance.spice, -108.7 dB at 16 kHz against 11.9 dB) or misses one "
                   "that it has (rise_lag.spice, no figure against -168.6 dB)")
@pytest.mark.parametrize("case, loop", [("resonance.spice", resonance), ("rise_lag.spice", rise_lag)])
def test_gain_margin_beside_a_pair_that_turns_the_sweep(tmp_path, case, loop):
    figures = run(case, tmp_path)
    check(figures, loop)


def test_phase_past_180_at_the_start_reads_the_lower_gain_margin(tmp_path):
    def held(capacitance):
        return lambda x: parallel(1e9, 1 / (x * capacitance), 10e3 + 1 / (x * 10e-6))

    def loop(s):
        return stages(s, first=held(0.333333e-12), second=held(0.1e-12),
                      fourth=lambda x: parallel(1e3, 1 / (x * 1e-3)))

    unity, inverted = check(run("conditional.spice", tmp_path), loop)

    # the sweep starts a turn high, so the zeros' lift back through -180 deg is
    # read as a crossing of +180 deg, and the margin at 1e3 rad/s as about 448 deg
    assert math.degrees(cmath.phase(loop(2j * math.pi))) > 0
    assert len(unity) == 1 and len(inverted) == 2 and min(inverted) == inverted[0]
    assert inverted[0][0] == pytest.approx(-48, abs=1) and inverted[1][0] > 60
    assert swept(loop)[0] == pytest.approx(unity[0][0] + 360, abs=2)


@pytest.mark.parametrize("original, swapped", [
    ("iprobe 0 vout dc", "iprobe 0 vsns dc"),
    ("iprobe 0 vout dc", "iprobe vout 0 dc"),
    ("vprobe vout vsns dc", "vprobe vsns vout dc"),
    ("let tloop = -1 /", "let tloop = 1 /"),
])
def test_swapped_probe_reads_a_wrong_margin(tmp_path, original, swapped):
    text = DECK.read_text()
    assert text.count(original) == 1
    deck = tmp_path / "swapped.sp"
    deck.write_text(text.replace(original, swapped))
    expected = min(crossings(lambda s: stages(s, reverse=20e-12))[0])[0]
    try:
        figures = run("reverse.spice", tmp_path, deck=deck)
    except BenchError:
        return
    assert abs(figures["pm_deg"] - expected) > 10


def test_least_margin_at_the_first_of_three_crossings(tmp_path):
    def loop(s):
        notch = 300 + s * 300e-6 + 1 / (s * 8.33333e-12)
        return stages(s, second=lambda x: parallel(10e3, 1 / (x * 0.1e-12), notch))

    unity, _ = check(run("notch.spice", tmp_path), loop)
    assert len(unity) == 3 and min(unity) == unity[0]
    assert min(unity[1:])[0] > unity[0][0] + 10


def test_least_margin_at_the_last_of_three_crossings(tmp_path):
    def loop(s):
        def second(x):
            tank = parallel(40e3, x * 30e-6, 1 / (x * 0.370370e-12))
            return parallel(10e3 + tank, 1 / (x * 0.1e-12))
        return stages(s, second=second)

    unity, _ = check(run("peak.spice", tmp_path), loop)
    assert len(unity) == 3 and min(unity) == unity[-1]
    assert min(unity[:-1])[0] > unity[-1][0] + 10


def test_least_gain_margin_at_the_first_of_two_crossings(tmp_path):
    _, inverted = check(run("reverse.spice", tmp_path), lambda s: stages(s, reverse=20e-12))
    assert len(inverted) == 2 and inverted[1][0] > inverted[0][0] + 2


def test_least_gain_margin_at_the_last_of_three_crossings(tmp_path):
    def loop(s):
        return stages(s, fourth=lambda x: 1e3 + parallel(20e3, x * 400e-9, 1 / (x * 0.625e-12)))

    _, inverted = check(run("tank.spice", tmp_path), loop)
    assert len(inverted) == 3 and min(inverted) == inverted[-1]
    assert min(inverted[:-1])[0] > inverted[-1][0] + 2


def test_gain_below_one_prints_no_phase_margin(tmp_path):
    figures = run("low_gain.spice", tmp_path, ("gm_db",))
    assert not {"pm_deg", "ugf_hz"} & set(figures)
    _, inverted = crossings(lambda s: stages(s, output=1e-9))
    assert figures["gm_db"] == pytest.approx(min(inverted)[0], abs=0.5)
    with pytest.raises(BenchError, match="note: the loop gain never crosses 1"):
        run("low_gain.spice", tmp_path)


def test_phase_short_of_180_prints_no_gain_margin(tmp_path):
    def loop(s):
        return stages(s, second=lambda x: 10e3)

    figures = run("two_pole.spice", tmp_path, ("pm_deg", "ugf_hz"))
    assert not {"gm_db", "gm_hz"} & set(figures)
    unity, inverted = crossings(loop)
    assert not inverted
    assert figures["pm_deg"] == pytest.approx(unity[0][0], abs=2)
    assert figures["ugf_hz"] == pytest.approx(unity[0][1], rel=0.05)
    with pytest.raises(BenchError, match="note: the loop's phase never reaches -180 deg"):
        run("two_pole.spice", tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="ldo"):
        run("renamed.spice", tmp_path)


def test_missing_stand_in_fails(tmp_path):
    with pytest.raises(BenchError, match="missing.spice"):
        run("missing.spice", tmp_path)


def test_garbled_stand_in_fails(tmp_path):
    with pytest.raises(BenchError):
        run("garbled.spice", tmp_path)
