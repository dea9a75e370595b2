"""Tests of the waveform measurements."""

import pytest

from ribclock import measure

CASES = "tests/cases"


def test_period_frequencies_of_a_known_clock():
    edges = [k * 2e-6 for k in range(5)]
    result = measure.period_frequencies(edges)
    assert [f for _, f in result] == pytest.approx([16e6] * 4)
    assert result[0][0] == pytest.approx(2e-6)


def test_edges_out_of_order_fail():
    with pytest.raises(ValueError):
        measure.period_frequencies([0.0, 2e-6, 1e-6])
    with pytest.raises(ValueError):
        measure.period_frequencies([1e-6])


def test_settling_time_of_a_step():
    # 20 % low for 10 periods, then on target
    edges = [0.0]
    for k in range(30):
        period = 2e-6 / 0.8 if k < 10 else 2e-6
        edges.append(edges[-1] + period)
    frequencies = measure.period_frequencies(edges)
    final = measure.final_frequency(frequencies, 5)
    assert final == pytest.approx(16e6)
    assert measure.settling_time(frequencies, final, 0.01, 0.0) == pytest.approx(25e-6)
    assert measure.settling_time(frequencies, final, 0.01, 5e-6) == pytest.approx(20e-6)


def test_settling_time_needs_a_settled_end():
    frequencies = [(1e-6, 16e6), (2e-6, 17e6)]
    with pytest.raises(ValueError):
        measure.settling_time(frequencies, 16e6, 0.01, 0.0)


def test_settling_time_sees_high_and_low_excursions():
    for first, second in ((17e6, 15e6), (15e6, 17e6)):
        frequencies = [(1e-6, first), (2e-6, second), (3e-6, 16e6), (4e-6, 16e6)]
        assert measure.settling_time(frequencies, 16e6, 0.01, 0.0) == pytest.approx(2e-6)


def test_drift_rate_and_sign():
    times = [0.0, 1.0, 2.0, 3.0]
    assert measure.drift_rate(times, [1.0, 3.0, 5.0, 7.0]) == pytest.approx(2.0)
    assert measure.drift_rate(times, [7.0, 5.0, 3.0, 1.0]) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        measure.drift_rate([0.0], [1.0])


@pytest.mark.parametrize("order", [0, 1])
def test_bracketed_null_in_both_orders(order):
    points = [(15.68e6, -3.0), (16.32e6, 1.0)]
    if order:
        points.reverse()
    (fa, da), (fb, db) = points
    assert measure.bracketed_null(fa, da, fb, db) == pytest.approx(16.16e6)


def test_bracketed_null_needs_a_sign_change():
    with pytest.raises(ValueError):
        measure.bracketed_null(15.68e6, 1.0, 16.32e6, 2.0)


def test_error_pct_sign():
    assert measure.error_pct(16.16e6, 16e6) == pytest.approx(1.0)
    assert measure.error_pct(15.84e6, 16e6) == pytest.approx(-1.0)


def test_read_figures_of_a_good_log():
    figures = measure.read_figures(f"{CASES}/edges_good.log", {"tedge"})
    assert [value for _, value in figures] == pytest.approx([1.0e-6, 3.0e-6, 5.0e-6])


@pytest.mark.parametrize("name", ["edges_garbled.log", "edges_empty.log", "no_such_file.log"])
def test_read_figures_fails_on_bad_logs(name):
    with pytest.raises((ValueError, OSError)):
        measure.read_figures(f"{CASES}/{name}", {"tedge"})


def test_bracketing_codes_of_a_falling_scan():
    rings = [20e6, 19e6, 18e6, 17e6, 16e6, 15e6]
    assert measure.bracketing_codes(range(6), rings, 17.5e6) == (2, 3)
    assert measure.bracketing_codes(range(6), rings, 17.0e6) == (3, 4)
    assert measure.bracketing_codes(list(reversed(range(6))), list(reversed(rings)), 17.5e6) == (2, 3)


@pytest.mark.parametrize("target", [21e6, 14e6])
def test_bracketing_codes_fail_outside_the_range(target):
    with pytest.raises(ValueError):
        measure.bracketing_codes(range(6), [20e6, 19e6, 18e6, 17e6, 16e6, 15e6], target)


def test_bracketing_codes_need_a_falling_scan():
    with pytest.raises(ValueError):
        measure.bracketing_codes(range(4), [20e6, 19e6, 19.5e6, 17e6], 17.5e6)
    with pytest.raises(ValueError):
        measure.bracketing_codes([0, 1, 3, 4], [20e6, 19e6, 18e6, 17e6], 17.5e6)


def edges_of(frequencies, start=0.0):
    times = [start]
    for frequency in frequencies:
        times.append(times[-1] + 32 / frequency)
    return times

def test_crossing_time_interpolates_between_period_middles():
    print("measure: 1 % crossing between two drive periods")
    edges = edges_of([16.4e6, 16.3e6, 16.2e6, 16.1e6, 16.05e6, 16.0e6])
    # 1.25 % in the third period, 0.625 % in the fourth: the crossing lies 0.4 of the way
    middle_third = (edges[2] + edges[3]) / 2
    middle_fourth = (edges[3] + edges[4]) / 2
    expected = middle_third + 0.4 * (middle_fourth - middle_third)
    assert measure.crossing_time(edges, 16.0e6, 0.01, 0.0) == pytest.approx(expected, rel=1e-9)


def test_crossing_time_of_a_slow_start_matches_a_fast_one():
    print("measure: crossing from below as from above")
    above = edges_of([16.4e6, 16.3e6, 16.2e6, 16.1e6, 16.05e6, 16.0e6])
    below = edges_of([16.0e6 * (2 - f / 16.0e6) for f in (16.4e6, 16.3e6, 16.2e6, 16.1e6, 16.05e6, 16.0e6)])
    assert measure.crossing_time(below, 16.0e6, 0.01, 0.0) == pytest.approx(
        measure.crossing_time(above, 16.0e6, 0.01, 0.0), rel=0.06)


def test_crossing_time_counts_from_start_and_is_zero_inside():
    edges = edges_of([16.05e6] * 6, start=1e-6)
    assert measure.crossing_time(edges, 16.0e6, 0.01, 1e-6) == 0.0


def test_crossing_time_fails_when_never_inside():
    with pytest.raises(ValueError, match="never settled"):
        measure.crossing_time(edges_of([16.5e6] * 5), 16.0e6, 0.01, 0.0)


def test_crossing_time_fails_on_too_few_or_disordered_edges():
    with pytest.raises(ValueError):
        measure.crossing_time([0.0, 2e-6], 16.0e6, 0.01, 0.0)
    with pytest.raises(ValueError):
        measure.crossing_time([0.0, 2e-6, 1e-6, 3e-6], 16.0e6, 0.01, 0.0)


def test_error_after_picks_the_period_farthest_from_final_in_both_orders():
    early = [(1e-6, 16.2e6), (2e-6, 15.9e6), (3e-6, 16.0e6)]
    late = [(1e-6, 15.9e6), (2e-6, 16.2e6), (3e-6, 16.0e6)]
    assert measure.error_after(early, 16e6, 0.5e-6) == pytest.approx(0.0125)
    assert measure.error_after(late, 16e6, 0.5e-6) == pytest.approx(0.0125)
    assert measure.error_after(early, 16e6, 1.5e-6) == pytest.approx(-0.00625)


def test_error_after_the_last_period_fails():
    with pytest.raises(ValueError):
        measure.error_after([(1e-6, 16e6)], 16e6, 2e-6)


def geometric_edges(final, error, ratio, periods, cycles=32):
    """Drive edges of a ring whose error shrinks by `ratio` every drive period."""
    edges = [0.0]
    for k in range(periods):
        frequency = final * (1.0 + error * ratio ** k)
        edges.append(edges[-1] + cycles / frequency)
    return edges


def test_pair_means_remove_an_alternation():
    frequencies = [(2e-6 * k, 16e6 * (1 + 3e-4 * (-1) ** k)) for k in range(1, 6)]
    means = measure.pair_means(frequencies)
    assert [end for end, _ in means] == pytest.approx([4e-6, 6e-6, 8e-6, 10e-6])
    assert all(mean == pytest.approx(16e6) for _, mean in means)


def test_pair_means_of_too_few_periods_are_empty():
    assert measure.pair_means([(2e-6, 16e6)]) == []


@pytest.mark.parametrize("error", [0.02, -0.02])
def test_exponential_final_extrapolates_a_geometric_approach_from_either_side(error):
    values = [16e6 * (1.0 + error * 0.2 ** k) for k in range(4)]
    final, remainder = measure.exponential_final(values, 3e-5, 0.5)
    assert final == pytest.approx(16e6, rel=1e-9)
    assert remainder == pytest.approx(abs(values[-1] - 16e6), rel=1e-6)


def test_exponential_final_of_a_flat_tail_keeps_the_last_value():
    values = [16.001e6, 16.0002e6, 16.0001e6]
    final, remainder = measure.exponential_final(values, 3e-5, 0.5)
    assert final == 16.0001e6
    assert remainder == pytest.approx(100.0)


def test_exponential_final_takes_noise_in_either_direction_within_the_floor():
    for last in (16.0040e6, 15.9960e6):
        final, remainder = measure.exponential_final([15.99e6, 16.0e6, last], 3e-4, 0.5)
        assert final == last
        assert remainder == pytest.approx(abs(last - 16.0e6))


@pytest.mark.parametrize("values", [
    [16.0e6, 16.1e6, 16.05e6],     # turns back
    [16.0e6, 16.1e6, 16.2e6],      # does not slow down
    [16.0e6, 16.1e6, 16.09e6, 16.2e6],
])
def test_exponential_final_fails_on_an_approach_that_is_not_exponential(values):
    with pytest.raises(ValueError, match="not exponential"):
        measure.exponential_final(values, 3e-5, 0.5)


def test_exponential_final_needs_three_positive_values():
    with pytest.raises(ValueError):
        measure.exponential_final([16e6, 16e6], 3e-5, 0.5)
    with pytest.raises(ValueError):
        measure.exponential_final([-1.0, -1.0, -1.0], 3e-5, 0.5)


def test_exponential_final_of_a_clock_whose_error_halves_each_chopping_period():
    edges = geometric_edges(16e6, 0.03, 0.5 ** 0.5, 12)
    values = [mean for _, mean in measure.pair_means(measure.period_frequencies(edges))]
    final, remainder = measure.exponential_final(values[-3:], 3e-5, 0.8)
    assert final == pytest.approx(16e6, rel=2e-4)
    assert remainder == pytest.approx(abs(values[-1] - 16e6), rel=0.05)


def clock_halves(halves, start=1e-6):
    """Rising and falling drive edges of a clock with the given half-period durations."""
    times = [start]
    for half in halves:
        times.append(times[-1] + half)
    return times[0::2], times[1::2][:len(times[0::2]) - 1]


def test_half_period_change_sees_an_alternation_of_halves():
    rises, falls = clock_halves([1.0e-6, 1.004e-6, 1.0e-6, 1.004e-6])
    assert measure.half_period_change(rises, falls) == pytest.approx(0.004 / 1.002, rel=1e-6)


def test_half_period_change_takes_the_largest_change_in_either_order():
    for halves in ([1e-6, 1e-6, 1.01e-6, 1e-6], [1e-6, 1.01e-6, 1e-6, 1e-6]):
        rises, falls = clock_halves(halves)
        assert measure.half_period_change(rises, falls) == pytest.approx(0.01 / 1.0025, rel=1e-6)


def test_half_period_change_fails_on_a_falling_edge_outside_its_period():
    with pytest.raises(ValueError):
        measure.half_period_change([0.0, 2e-6, 4e-6], [1e-6, 5e-6])
    with pytest.raises(ValueError):
        measure.half_period_change([0.0, 2e-6, 4e-6], [1e-6])
