"""The figure a row takes: nearest a limit, least, most, in every order."""

import itertools
import math

import pytest

from ferband_meas import MeasureError, rows


@pytest.mark.parametrize("order", list(itertools.permutations([("a", 2.0e6), ("b", 4.6e6), ("c", 3.0e6)])))
def test_nearest_limit_in_every_order(order):
    # 2.0 is 1.33 times the low limit, 4.6 is 1.09 under the high one
    assert rows.nearest_limit(dict(order), 1.5e6, 5e6) == ("b", 4.6e6)


@pytest.mark.parametrize("values", [(1.7e6, 4.4e6), (4.4e6, 1.7e6)])
def test_nearest_limit_low_side(values):
    # 1.7 is 1.13 over the low limit, 4.4 is 1.14 under the high one
    assert rows.nearest_limit({"x": values[0], "y": values[1]}, 1.5e6, 5e6)[1] == 1.7e6


def test_outside_a_limit_is_nearest():
    assert rows.nearest_limit({"a": 5.5e6, "b": 3e6}, 1.5e6, 5e6) == ("a", 5.5e6)
    assert rows.nearest_limit({"a": 3e6, "b": 1.2e6}, 1.5e6, 5e6) == ("b", 1.2e6)


@pytest.mark.parametrize("order", [(56.1, 61.0), (61.0, 56.1)])
def test_least_and_most_in_both_orders(order):
    figures = {"first": order[0], "second": order[1]}
    assert rows.least(figures)[1] == 56.1
    assert rows.most(figures)[1] == 61.0


def test_bad_figures_fail():
    with pytest.raises(MeasureError):
        rows.least({})
    with pytest.raises(MeasureError):
        rows.most({"a": math.nan})
    with pytest.raises(MeasureError):
        rows.nearest_limit({"a": -1.0}, 1.5e6, 5e6)
