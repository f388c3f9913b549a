import math

import pytest

from nowmask.search import fault_free_period


def threshold(value):
    return lambda period: period >= value


def test_finds_threshold_within_resolution():
    search = fault_free_period(threshold(4.321), estimate_ns=4.0, steps=6)
    width = (1.5 - 0.6) * 4.0 / 2 ** 6
    assert 4.321 <= search.period_ns <= 4.321 + width
    assert len(search.trials) == 6


def test_widens_upwards_and_downwards():
    assert 9.0 <= fault_free_period(threshold(9.0), estimate_ns=4.0).period_ns < 9.2
    assert 1.0 <= fault_free_period(threshold(1.0), estimate_ns=4.0).period_ns < 1.05


def test_threshold_just_inside_the_bracket_ends():
    # every step fails, so the upper end is run once and confirmed
    high = fault_free_period(threshold(5.99), estimate_ns=4.0)
    assert 5.99 <= high.period_ns <= 6.0 and (6.0, True) in high.trials
    # every step passes, so the lower end is run once and confirmed to fail
    low = fault_free_period(threshold(2.41), estimate_ns=4.0)
    assert 2.41 <= low.period_ns <= 2.41 + 3.6 / 64 and (2.4, False) in low.trials


def test_never_passing_or_always_passing_fails():
    with pytest.raises(RuntimeError):
        fault_free_period(lambda period: False, estimate_ns=4.0)
    with pytest.raises(RuntimeError):
        fault_free_period(lambda period: True, estimate_ns=4.0)


@pytest.mark.parametrize("estimate", [0.0, -3.0, math.nan])
def test_garbled_estimate_fails(estimate):
    with pytest.raises(ValueError):
        fault_free_period(threshold(4.0), estimate_ns=estimate)
