# ----------------------------------------------------------------------------
# test_corners.py: worst-corner selection
# ----------------------------------------------------------------------------
"""Worst-corner selection on unequal corner values, given in both orders."""

import math

from aub_sar.corners import worst

MAX_ROW = {"typ": 1.2, "slow_cold": 2.9, "slow_hot": 2.1, "fast_hot": 0.4}
MIN_ROW = {"typ": 58.0, "slow_cold": 56.4, "slow_hot": 55.9, "fast_hot": 57.0}


def test_maximum_row_either_order():
    for figures in (MAX_ROW, dict(reversed(list(MAX_ROW.items())))):
        corner, value, margin = worst(figures, maximum=3)
        assert (corner, value) == ("slow_cold", 2.9)
        assert math.isclose(margin, 0.1)


def test_minimum_row_either_order():
    for figures in (MIN_ROW, dict(reversed(list(MIN_ROW.items())))):
        corner, value, margin = worst(figures, minimum=56)
        assert (corner, value) == ("slow_hot", 55.9)
        assert margin < 0


def test_two_sided_row_takes_the_nearer_bound():
    assert worst({"a": -9.0, "b": 8.0}, minimum=-10, maximum=10)[0] == "a"
    assert worst({"b": 8.0, "a": -9.0}, minimum=-10, maximum=10)[0] == "a"


def test_a_missing_figure_is_worst():
    assert worst({"typ": 1.0, "slow_hot": math.nan}, maximum=3)[0] == "slow_hot"
