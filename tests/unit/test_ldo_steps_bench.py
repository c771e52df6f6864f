import pytest

from bench_runner import ROOT, BenchError, run as run_deck, with_params

DECK = ROOT / "benches" / "ldo" / "steps.sp"
CASES = ROOT / "tests" / "cases" / "ldo_steps"
STEPS = ("undershoot_1m_mv", "overshoot_1m_mv", "undershoot_2m5_mv", "overshoot_2m5_mv")
RIPPLES = ("ripple_1m_up_mv", "ripple_1m_down_mv", "ripple_2m5_up_mv", "ripple_2m5_down_mv")
WANTED = (*STEPS, *RIPPLES, "ripple_mv")

# end of each window, in us, by the name of its ripple figure
ENDS = dict(zip(RIPPLES, (25, 45, 65, 85)))


def stand_in(case, tmp_path, **params):
    return with_params(CASES / case, tmp_path, **params)


def run(case, tmp_path, **params):
    return run_deck(DECK, stand_in(case, tmp_path, **params), tmp_path, WANTED)


def shortened(tmp_path, stop):
    """The deck with its transient ending at stop."""
    text = DECK.read_text()
    assert text.count("tran 1n 85u 0 5n\n") == 1
    deck = tmp_path / "steps.sp"
    deck.write_text(text.replace("tran 1n 85u 0 5n\n", f"tran 1n {stop} 0 5n\n"))
    return deck


# each step


@pytest.mark.parametrize("resistances", [(10, 4, 6, 2), (2, 6, 4, 10)])
def test_each_step_reads_the_resistance_of_its_window(tmp_path, resistances):
    r1, r2, r3, r4 = resistances
    figures = run("switched.spice", tmp_path, r1=r1, r2=r2, r3=r3, r4=r4)

    # 0.9 mA and 2.4 mA through the resistance of each window, settled long before the next edge
    assert figures["undershoot_1m_mv"] == pytest.approx(0.9 * r1, abs=0.01)
    assert figures["overshoot_1m_mv"] == pytest.approx(0.9 * r2, abs=0.01)
    assert figures["undershoot_2m5_mv"] == pytest.approx(2.4 * r3, abs=0.01)
    assert figures["overshoot_2m5_mv"] == pytest.approx(2.4 * r4, abs=0.01)
    for name in (*RIPPLES, "ripple_mv"):
        assert abs(figures[name]) < 1e-3


# ripple in the last microsecond


@pytest.mark.parametrize("first, second", [
    ("ripple_1m_up_mv", "ripple_2m5_down_mv"),
    ("ripple_1m_down_mv", "ripple_2m5_up_mv"),
])
@pytest.mark.parametrize("first_mv, second_mv", [(13, 11), (11, 13), (11, 5), (5, 11)])
def test_ripple_reads_the_greatest_ringing_of_the_four_windows(tmp_path, first, second, first_mv, second_mv):
    # each burst over the last 2 us of its window
    figures = run("ring.spice", tmp_path,
                  first_from=f"{ENDS[first] - 2}u", first_to=f"{ENDS[first]}u", first_mv=first_mv,
                  second_from=f"{ENDS[second] - 2}u", second_to=f"{ENDS[second]}u", second_mv=second_mv)

    # 40 samples a period at the 5 ns ceiling read a peak at most 0.3% low
    assert figures[first] == pytest.approx(first_mv, rel=0.005)
    assert figures[second] == pytest.approx(second_mv, rel=0.005)
    for name in RIPPLES:
        if name not in (first, second):
            assert abs(figures[name]) < 1e-3
    greatest = max(first_mv, second_mv)
    assert figures["ripple_mv"] == pytest.approx(greatest, rel=0.005)

    # row step_ripple, at most 12 mV
    assert (figures["ripple_mv"] > 12) == (greatest > 12)


@pytest.mark.parametrize("window", RIPPLES)
def test_ringing_outside_the_last_microsecond_is_not_read(tmp_path, window):
    # 13 mV until 1 us before the end of the window, and from its end on
    end = ENDS[window]
    figures = run("ring.spice", tmp_path, first_from=f"{end - 3}u", first_to=f"{end - 1}u", first_mv=13,
                  second_from=f"{end}u", second_to=f"{end + 2}u", second_mv=13)

    for name in (*RIPPLES, "ripple_mv"):
        assert abs(figures[name]) < 0.05


# regulated level before an edge

EDGES = {
    "first": "the step up to 1 mA",
    "second": "the step down from 1 mA",
    "third": "the step up to 2.5 mA",
    "fourth": "the step down from 2.5 mA",
}


@pytest.mark.parametrize("levels", [(1.2175, 1.1825, 1.2175, 1.1825), (1.1825, 1.2175, 1.1825, 1.2175)])
def test_levels_just_inside_the_bound_read_every_step(tmp_path, levels):
    first, second, third, fourth = levels
    figures = run("level.spice", tmp_path, first=first, second=second, third=third, fourth=fourth)

    # 0.9 mA and 2.4 mA through 1 ohm at each edge; the source's moves before
    # the last three edges lie inside the windows before them, and count where
    # they go the way of the step
    assert figures["undershoot_1m_mv"] == pytest.approx((first - min(first - 0.9e-3, second)) * 1e3, abs=0.01)
    assert figures["overshoot_1m_mv"] == pytest.approx((max(second + 0.9e-3, third) - second) * 1e3, abs=0.01)
    assert figures["undershoot_2m5_mv"] == pytest.approx((third - min(third - 2.4e-3, fourth)) * 1e3, abs=0.01)
    assert figures["overshoot_2m5_mv"] == pytest.approx(2.4, abs=0.01)


@pytest.mark.parametrize("level", [1.2185, 1.1815])
@pytest.mark.parametrize("edge", EDGES)
def test_level_just_past_the_bound_before_an_edge_leaves_its_step_out(tmp_path, edge, level):
    path = stand_in("level.spice", tmp_path, **{edge: level})
    with pytest.raises(BenchError, match=rf"VOUT before {EDGES[edge]} is 18\.[45]\d* mV"):
        run_deck(DECK, path, tmp_path, WANTED)

    # only that edge's step is left out, and every ripple is still read
    figures = run_deck(DECK, path, tmp_path, ())
    left_out = STEPS[list(EDGES).index(edge)]
    assert set(figures) == set(WANTED) - {left_out}


# a run that ends early


@pytest.mark.parametrize("stop, reached", [("84.5u", 3), ("50u", 2), ("30u", 1)])
def test_shorter_run_prints_nothing_of_the_windows_it_did_not_reach(tmp_path, stop, reached):
    # 13 mV of ringing in the last window, which a shorter run would miss
    deck = shortened(tmp_path, stop)
    path = stand_in("ring.spice", tmp_path, first_mv=5, second_mv=13)
    with pytest.raises(BenchError, match="before the end of the step down from 2.5 mA"):
        run_deck(deck, path, tmp_path, WANTED)

    figures = run_deck(deck, path, tmp_path, ())
    assert set(figures) == {*STEPS[:reached], *RIPPLES[:reached]}


def test_stand_in_that_stops_in_the_last_window_fails(tmp_path):
    path = stand_in("stop.spice", tmp_path, stop_at="70u")
    with pytest.raises(BenchError, match="before the end of the step down from 2.5 mA") as failure:
        run_deck(DECK, path, tmp_path, WANTED)

    # the aborted transient ends ngspice with 1, and the error names what was printed
    assert f"ngspice ended 1 with figures {sorted({*STEPS[:3], *RIPPLES[:3]})}" in str(failure.value)


# broken inputs


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="ldo"):
        run("renamed.spice", tmp_path)


def test_garbled_stand_in_fails(tmp_path):
    with pytest.raises(BenchError):
        run("garbled.spice", tmp_path)
