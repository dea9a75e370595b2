"""Tests of the wake-up model and its bench on known answers"""

import dataclasses
import math

import pytest

from ribclock import lock_budget, measure, model, model_bench

CASES = "tests/cases"
LOCK = 16.0e6
GAIN = 1.6e5
SLOPE = -0.7


def linear_curve(slope=SLOPE, reach=0.8):
    return tuple((tune, slope * tune) for tune in (-reach, -reach / 2, 0.0, reach / 2, reach))


def parameters(step=0.97, lock=LOCK, **changes):
    rings = tuple(20e6 * step ** code for code in range(model.CODES))
    values = dict(code_rings=rings, tune_curves={code: linear_curve() for code in range(model.CODES)},
                  lock_ring=lock, drift_gain=GAIN, comparator_offset=0.0, comparator_polarity=1,
                  comparator_delay=2e-9, bias_startup=0.4e-6)
    values.update(changes)
    return model.Parameters(**values)


def window(parameters_):
    """Half a drive period, by which the period averages shift a crossing, and the hold's delay."""
    return 0.5 * model.CYCLES_PER_DRIVE / parameters_.lock_ring + 0.5e-6


def release_time(parameters_, code):
    return (model.ENABLE_SYNC_CYCLES + model.BIAS_WAIT_CYCLES) / parameters_.code_rings[code]


# fine loop

def test_time_constant_matches_the_closed_form():
    print("model: time constant against 1/(G k f_code/f_lock)")
    p = parameters()
    expected = 1.0 / (GAIN * abs(SLOPE) * p.code_rings[7] / LOCK)
    assert model.time_constant(p, 7) == pytest.approx(expected, rel=1e-9)
    assert 8e-6 < expected < 9.5e-6


def test_forced_settling_from_five_percent_follows_the_exponential():
    print("model: forced-code settling from a ring 5 % fast")
    p = parameters(lock=20e6 / 1.05)
    tau = model.time_constant(p, 0)
    expected = release_time(p, 0) + tau * math.log(5.0)
    assert model.forced_settling(p, 0) == pytest.approx(expected, abs=window(p))


def test_forced_settling_from_below_follows_the_exponential():
    print("model: forced-code settling from a ring 4 % slow")
    p = parameters(lock=p_code(3) * 1.04)
    tau = model.time_constant(p, 3)
    expected = release_time(p, 3) + tau * math.log(4.0)
    assert model.forced_settling(p, 3) == pytest.approx(expected, abs=window(p))


def p_code(code):
    return 20e6 * 0.97 ** code


def test_a_swapped_dco_sign_is_refused():
    print("model: positive feedback is refused")
    p = parameters(tune_curves={7: linear_curve(slope=-SLOPE)})
    with pytest.raises(model.LoopError):
        model.forced_settling(p, 7)
    with pytest.raises(model.ModelError, match="positive feedback"):
        model.time_constant(p, 7)


def test_a_residual_outside_the_fine_range_is_refused():
    print("model: a code 30 % off cannot lock")
    p = parameters(lock=p_code(15) / 1.30, tune_curves={15: linear_curve(reach=0.3)})
    with pytest.raises(model.LoopError, match="cannot reach"):
        model.forced_settling(p, 15)


def test_a_slow_loop_does_not_overshoot_and_a_fast_one_is_refused():
    print("model: overshoot of a one-step disturbance")
    assert model.stability(parameters(), 7) < 0.01
    with pytest.raises(model.ModelError, match="overshoots"):
        model.stability(parameters(drift_gain=GAIN * 12), 7)


# search and wake-up

@pytest.mark.parametrize("lock", [16.0e6, 15.8e6, 17.9e6, 13.0e6])
def test_search_returns_the_faster_bracketing_code(lock):
    print(f"model: search against a lock frequency of {lock / 1e6} MHz")
    p = parameters(lock=lock)
    ring = model.Ring(p, code=0)
    model.release(p, ring)
    code, decisions = model.search(p, ring, 0.0)
    faster, _ = measure.bracketing_codes(list(range(model.CODES)), p.code_rings, lock)
    assert code == faster
    assert [trial for trial, _, _ in decisions][0] == 8


def test_a_swapped_comparator_sends_the_search_to_the_end_of_the_bank():
    print("model: swapped comparator polarity")
    p = parameters(comparator_polarity=-1, tune_curves={15: linear_curve(reach=0.3)})
    ring = model.Ring(p, code=0)
    model.release(p, ring)
    code, _ = model.search(p, ring, 0.0)
    assert code == 15
    with pytest.raises(model.LoopError):
        model.wakeup(p)


def test_the_bench_prints_the_horizon_for_a_loop_that_never_locks():
    print("model: figures of a loop that never locks")
    p = parameters(comparator_polarity=-1, tune_curves={15: linear_curve(reach=0.3)})
    lines = dict(model_bench.wakeup_lines(p))
    assert lines == {"locks": 0, "wakeup_us": model.HORIZON * 1e6}
    assert lines["wakeup_us"] > 150


def test_the_bench_prints_the_loop_figures_of_a_loop_that_locks():
    print("model: figures of a loop that locks")
    lines = dict(model_bench.wakeup_lines(parameters()))
    assert lines["locks"] == 1 and lines["search_code"] == 7
    assert lines["wakeup_us"] == pytest.approx(1e6 * model.worst_wakeup(parameters())[0])
    assert lines["code_above"] == 7 and lines["code_below"] == 8


def test_wakeup_is_the_sequence_and_the_fine_settling():
    print("model: wake-up as release, search and fine settling")
    p = parameters(step=0.94, lock=20e6 * 0.94 ** 5 / 1.03)
    ring = model.Ring(p, code=0)
    model.release(p, ring)
    code, _ = model.search(p, ring, 0.0)
    assert code == 5
    assert ring.cycles == 177
    search_end = ring.time
    tau = model.time_constant(p, 5)
    time, wake_code, _ = model.wakeup(p)
    assert wake_code == 5
    expected = search_end + tau * math.log(3.0)
    assert time == pytest.approx(expected, abs=window(p))


def test_worst_wakeup_takes_the_slower_offset_sign_either_way():
    print("model: the worse of the two offset signs")
    p = parameters(lock=p_code(7) * 0.9995, comparator_offset=2e-3)
    plus = model.wakeup(p, 2e-3)
    minus = model.wakeup(p, -2e-3)
    assert plus[0] != minus[0]
    for offset in (2e-3, -2e-3):
        time, _, _ = model.worst_wakeup(dataclasses.replace(p, comparator_offset=offset))
        assert time == max(plus[0], minus[0])


def test_nearest_curve_breaks_a_tie_the_same_way_in_either_order():
    print("model: nearest tune curve")
    first = parameters(tune_curves={6: linear_curve(), 8: linear_curve()})
    second = parameters(tune_curves={8: linear_curve(), 6: linear_curve()})
    assert model.nearest_curve(first, 7) == model.nearest_curve(second, 7) == 6
    assert model.nearest_curve(first, 9) == 8


def test_an_unmeasured_code_takes_the_period_change_of_its_neighbour():
    print("model: tune transfer between codes")
    p = parameters(tune_curves={7: linear_curve()})
    change = model.ring_frequency(p, 7, 0.2) / p.code_rings[7] - 1.0
    shifted = 1.0 / p.code_rings[9] + 1.0 / (p.code_rings[7] * (1.0 + change)) - 1.0 / p.code_rings[7]
    assert model.ring_frequency(p, 9, 0.2) == pytest.approx(1.0 / shifted, rel=1e-12)
    assert model.ring_frequency(p, 9, 0.2) < p.code_rings[9]


# missing or garbled input

def test_parameters_refuse_nan_and_a_short_code_list():
    print("model: garbled parameters")
    with pytest.raises(ValueError):
        parameters(drift_gain=float("nan"))
    with pytest.raises(ValueError):
        parameters(code_rings=tuple(16e6 for _ in range(15)))
    with pytest.raises(ValueError):
        parameters(tune_curves={7: ((-0.3, 0.2), (0.3, -0.2), (0.6, -0.3))})
    with pytest.raises(ValueError):
        parameters(comparator_polarity=0)


def test_block_figures_are_read():
    print("model: block figures of good runs")
    comparator = model_bench.read_comparator(f"{CASES}/model_good")
    assert comparator["polarity"] == 1
    assert comparator["offset"] == pytest.approx(8.545e-6, rel=1e-3)
    assert comparator["delay"] == pytest.approx(2.098e-9, rel=1e-3)
    assert model_bench.read_startup(f"{CASES}/model_good") == pytest.approx(0.362e-6, rel=1e-2)
    rings = model_bench.read_dco(f"{CASES}/model_good", [(7, -0.3), (7, 0.3)])
    assert rings[(7, 0.3)] < rings[(7, -0.3)]


def test_a_swapped_comparator_reads_as_negative_polarity(tmp_path):
    print("model: comparator polarity from the large inputs")
    text = open(f"{CASES}/model_good/comp_data.txt").read()
    swapped = text.replace("first_decision = 0.0", "first_decision = X").replace(
        "first_decision = 1.0", "first_decision = 0.0").replace("first_decision = X", "first_decision = 1.0")
    swapped = swapped.replace("second_decision = 1.0", "second_decision = X").replace(
        "second_decision = 0.0", "second_decision = 1.0").replace("second_decision = X", "second_decision = 0.0")
    (tmp_path / "comp_data.txt").write_text(swapped)
    assert model_bench.read_comparator(str(tmp_path))["polarity"] == -1


def test_garbled_block_figures_fail():
    print("model: garbled block figures")
    with pytest.raises(ValueError):
        model_bench.read_comparator(f"{CASES}/model_garbled")
    with pytest.raises(ValueError):
        model_bench.read_startup(f"{CASES}/model_garbled")
    with pytest.raises(ValueError):
        model_bench.read_dco(f"{CASES}/model_garbled", [(7, -0.3), (7, 0.3)])


def test_a_comparator_that_never_changes_fails(tmp_path):
    print("model: a comparator stuck at one decision")
    text = open(f"{CASES}/model_good/comp_data.txt").read().replace("second_decision = 0.0", "second_decision = 1.0")
    (tmp_path / "comp_data.txt").write_text(text)
    with pytest.raises(ValueError):
        model_bench.read_comparator(str(tmp_path))


def test_dco_points_out_of_order_fail():
    print("model: DCO points in another order than asked")
    with pytest.raises(ValueError):
        model_bench.read_dco(f"{CASES}/model_good", [(7, 0.3), (7, -0.3)])


# lock error budget

NETLIST = """* x nodes
Cw1 xfilter_xp vss 20e-15
Cw2 ap xfilter_xp 5e-15
Cw3 xfilter_xn xfilter_xp 1e-15
Cw4 vss xfilter_xn 21e-15
Cw5 an xfilter_xn 4e-15
Cw6 xdemod_refd vss 40e-15
"""


def test_x_loading_counts_the_antiphase_wire_twice():
    print("budget: capacitance on x")
    assert lock_budget.x_loading(NETLIST, "p") == pytest.approx(27e-15)
    assert lock_budget.x_loading(NETLIST, "n") == pytest.approx(27e-15)


def test_budget_terms_have_known_sizes_and_signs():
    print("budget: terms of a nominal filter")
    terms = {name: value for name, value, _ in lock_budget.terms(NETLIST, [(82e3, 5e-12)] * 2, 16e6)}
    assert terms["summing_node"] == pytest.approx(-1.109, abs=0.002)
    assert terms["wiring_x"] == pytest.approx(-0.54, abs=0.001)
    assert terms["rppd_body"] == pytest.approx(-0.152, abs=0.001)
    assert 1.4 < terms["reference_delay"] < 2.2


def test_budget_fails_without_x_nodes():
    print("budget: a netlist without x")
    with pytest.raises(ValueError):
        lock_budget.terms("Cw1 a b 1e-15\n", [(82e3, 5e-12)] * 2, 16e6)


def test_ready_rises_sixty_four_cycles_into_the_fine_loop():
    print("model: ready 64 ring cycles after the fine loop starts")
    p = parameters(step=0.94, lock=20e6 * 0.94 ** 5 / 1.03, drift_gain=4 * GAIN)
    ring = model.Ring(p, code=0)
    model.release(p, ring)
    model.search(p, ring, 0.0)
    start = ring.time
    time, error = model.ready(p)
    assert time == pytest.approx(start + model.READY_WAIT_CYCLES / p.lock_ring, rel=0.05)
    assert abs(error) < 0.01


def test_ready_of_a_slow_loop_shows_the_ring_still_fast():
    print("model: ready long before a slow loop has locked")
    p = parameters(step=0.94, lock=20e6 * 0.94 ** 5 / 1.03, drift_gain=GAIN / 20)
    _, error = model.ready(p)
    assert error > 0.01
