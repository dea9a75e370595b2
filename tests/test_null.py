"""Tests of the square-wave null."""

import math

import pytest

from ribclock import null


def test_equal_sides_give_the_known_ratio():
    period = null.drive_period([(82e3, 5e-12), (82e3, 5e-12)])
    assert period / (82e3 * 5e-12) == pytest.approx(4.875, abs=1e-3)


def test_specified_values_give_16_mhz():
    assert null.ring_frequency([(82e3, 5e-12)] * 2) == pytest.approx(16.01e6, rel=1e-3)


def test_time_constant_scales_the_period():
    one = null.drive_period([(50e3, 4e-12)])
    two = null.drive_period([(100e3, 4e-12)])
    assert two == pytest.approx(2.0 * one, rel=1e-9)


def test_charge_changes_sign_at_the_null():
    period = null.drive_period([(82e3, 5e-12)])
    assert null.side_charge(0.98 * period, 82e3, 5e-12) < 0.0
    assert null.side_charge(1.02 * period, 82e3, 5e-12) > 0.0


@pytest.mark.parametrize("sides", [
    [(80e3, 5e-12), (84e3, 5.1e-12)],
    [(84e3, 5.1e-12), (80e3, 5e-12)],
])
def test_unequal_sides_in_both_orders(sides):
    period = null.drive_period(sides)
    alone = [null.drive_period([side]) for side in sides]
    assert min(alone) < period < max(alone)
    assert period == pytest.approx(null.drive_period(list(reversed(sides))), rel=1e-9)


def test_equal_time_constants_give_their_own_null():
    both = null.drive_period([(80e3, 10e-12), (160e3, 5e-12)])
    assert both == pytest.approx(null.drive_period([(80e3, 10e-12)]), rel=1e-9)


def test_lower_resistance_weighs_more():
    # Each side's charge slope goes as 1/R, so the null leans to the 40 kOhm side
    slow = null.drive_period([(40e3, 20e-12)])
    fast = null.drive_period([(80e3, 5e-12)])
    both = null.drive_period([(80e3, 5e-12), (40e3, 20e-12)])
    assert both > 0.5 * (slow + fast)


@pytest.mark.parametrize("sides", [
    [],
    [(0.0, 5e-12)],
    [(82e3, -5e-12)],
    [(float("nan"), 5e-12)],
    [("garbled", 5e-12)],
    [(float("inf"), 5e-12)],
])
def test_missing_or_garbled_sides_fail(sides):
    with pytest.raises(ValueError):
        null.drive_period(sides)
