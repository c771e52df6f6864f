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


def stages(s, second=None, fourth=None, output=0.1e-3, reverse=0.0):
    """Loop gain of the transconductance stand-ins at s, worked from their elements.

    The forward transadmittance g from VSNS to the current drawn from VOUT sees
    200 kohm and the bench's 100 pF on VOUT and 200 kohm on VSNS. A reverse
    capacitor from a buffered VOUT into VSNS adds h = s C to VSNS's admittance and
    feeds VSNS from VOUT, and Tian's loop gain is then (g - h) / (Y_VOUT + Y_VSNS).
    """
    first = parallel(10e3, 1 / (s * 0.333333e-12))
    second = parallel(10e3, 1 / (s * 0.1e-12)) if second is None else second(s)
    forward = 1e-3 * first * 1e-3 * second * output
    if fourth is not None:
        forward *= 1e-3 * fourth(s)
    driven = 1 / 200e3 + s * 100e-12
    sensed = 1 / 200e3 + s * reverse
    return (forward - s * reverse) / (driven + sensed)


def crossings(loop):
    """Every unity-gain crossing as (margin, f) and every -180 deg crossing as (margin, f)."""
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
            unity.append((180 + phase_at(f), f))
        if (phase >= -180) != (phase + step >= -180):
            f = bisect(low, high, lambda x: phase_at(x) >= -180)
            inverted.append((-20 * math.log10(gain(f)), f))
        phase += step
        low = high
    return unity, inverted


def check(figures, loop):
    unity, inverted = crossings(loop)
    margin, frequency = min(unity)
    assert figures["pm_deg"] == pytest.approx(margin, abs=2)
    assert figures["ugf_hz"] == pytest.approx(frequency, rel=0.05)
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


def test_garbled_stand_in_fails(tmp_path):
    with pytest.raises(BenchError):
        run("garbled.spice", tmp_path)
