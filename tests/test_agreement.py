"""Tests of the agreement bench's choice of code and its difference"""

import pytest

from ribclock import agreement, model

LOCK = 16.0e6


def curve(slope=-0.7, reach=0.8):
    return tuple((tune, slope * tune) for tune in (-reach, -reach / 2, 0.0, reach / 2, reach))


def parameters(rings):
    return model.Parameters(code_rings=tuple(rings), tune_curves={code: curve() for code in range(model.CODES)},
                            lock_ring=LOCK, drift_gain=1.6e5, comparator_offset=0.0, comparator_polarity=1,
                            comparator_delay=2e-9, bias_startup=0.4e-6, model_ring=LOCK)


def test_difference_is_signed_against_the_transistors():
    print("agreement: difference of the model against the transistors")
    assert agreement.difference_pct(11.0, 10.0) == pytest.approx(10.0)
    assert agreement.difference_pct(9.0, 10.0) == pytest.approx(-10.0)
    assert agreement.difference_pct(20.0, 10.0) == pytest.approx(100.0)


@pytest.mark.parametrize("bad", [(10.0, 0.0), (0.0, 10.0), (10.0, -1.0), (float("nan"), 10.0)])
def test_difference_refuses_a_time_that_is_not_positive(bad):
    with pytest.raises(ValueError):
        agreement.difference_pct(*bad)


@pytest.mark.parametrize("near_above", [True, False])
def test_worse_code_is_the_one_farther_from_the_lock_on_either_side(near_above):
    print("agreement: the slower of the two bracketing codes, in both orders")
    rings = [20e6 * 0.97 ** code for code in range(model.CODES)]
    # Put the null 0.5 % from one bracketing code and about 2.5 % from the other
    above = 7
    rings_above = rings[above]
    rings_below = rings[above + 1]
    lock = rings_above / 1.005 if near_above else rings_below * 1.005
    p = parameters([ring * LOCK / lock for ring in rings])
    code, predicted = agreement.worse_code(p)
    assert set(predicted) == {above, above + 1}
    assert code == (above + 1 if near_above else above)
    assert rings_above > lock > rings_below


def test_transistor_crossing_of_a_known_wakeup():
    print("agreement: interpolated crossing of the wake-up case")
    # The case steps from 20 % fast to the lock in one drive period: 1.666 us periods, then 2.0 us
    last_outside = 57.659429787e-6 - 1.66563282672e-6 / 2
    first_inside = 57.659429787e-6 + 1.99875939207e-6 / 2
    expected = last_outside + 0.95 * (first_inside - last_outside) - 46e-6
    assert agreement.transistor_crossing("tests/cases/wakeup_good") == pytest.approx(expected, rel=1e-6)


def test_transistor_crossing_fails_without_its_window(tmp_path):
    (tmp_path / "edges.txt").write_text(open("tests/cases/wakeup_good/edges.txt").read())
    text = open("tests/cases/wakeup_good/wakeup_data.txt").read().replace("stop = 1.159e-04\n", "")
    (tmp_path / "wakeup_data.txt").write_text(text)
    with pytest.raises(ValueError):
        agreement.transistor_crossing(str(tmp_path))


def test_model_crossing_lies_within_a_drive_period_of_the_period_measure():
    print("agreement: the model's interpolated crossing against its period-end time")
    rings = [20e6 * 0.97 ** code for code in range(model.CODES)]
    p = parameters([ring * LOCK / (rings[7] / 1.03) for ring in rings])
    crossing = agreement.model_crossing(p, 7)
    period_end = model.forced_settling(p, 7)
    # the crossing is placed between period midpoints, so it may fall up to half a period past
    # the end of the last period outside the band
    assert -0.5 * 32 / LOCK < period_end - crossing < 1.5 * 32 / LOCK
