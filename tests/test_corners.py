import math

import pytest

from piglux.corners import margin, worst


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_in_both_orders(order):
    results = [("tt", 0.80), ("slow_cold", 0.70)][::order]
    assert worst(results, 0.68, 0.92) == ("slow_cold", 0.70)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_an_upper_limit(order):
    results = [("tt", 14.0), ("fast_hot", 19.5)][::order]
    assert worst(dict(results), high=20) == ("fast_hot", 19.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_a_lower_limit(order):
    results = [("tt", 62.0), ("slow_cold", 48.0)][::order]
    assert worst(results, low=60) == ("slow_cold", 48.0)
    assert margin(48.0, low=60) == pytest.approx(-12)


def test_missing_value_fails():
    with pytest.raises(ValueError):
        worst([("tt", 1.0), ("ss", math.nan)], high=2)
    with pytest.raises(ValueError):
        worst([], high=2)
