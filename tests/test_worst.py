"""Worst-case pick tests"""

import math

import pytest

from novagm.worst import margin, worst

RUNS = [(10.1, "tt"), (9.8, "ss_cold"), (10.25, "ff_hot"), (9.95, "ss_hot")]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_max_limit(order):
    assert worst(RUNS[::order], maximum=10.3) == (10.25, "ff_hot")


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_min_limit(order):
    assert worst(RUNS[::order], minimum=9.7) == (9.8, "ss_cold")


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_both_limits(order):
    # ff_hot is 0.05 from the max, ss_cold 0.1 from the min
    assert worst(RUNS[::order], minimum=9.7, maximum=10.3) == (10.25, "ff_hot")
    assert worst(RUNS[::order], minimum=9.76, maximum=10.3) == (9.8, "ss_cold")


def test_failing_run_is_worst():
    assert worst([(9.9, "a"), (10.6, "b"), (10.2, "c")], minimum=9.7, maximum=10.3) == (10.6, "b")
    assert margin(10.6, 9.7, 10.3) == pytest.approx(-0.3)


def test_empty():
    with pytest.raises(ValueError, match="no runs"):
        worst([], maximum=1.0)


def test_nan_value():
    with pytest.raises(ValueError, match="no value"):
        worst([(1.0, "a"), (math.nan, "b")], maximum=2.0)


def test_no_limit():
    with pytest.raises(ValueError, match="limit"):
        worst([(1.0, "a")])
