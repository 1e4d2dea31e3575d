"""Worst-case pick over runs"""

import math


def margin(value, minimum=None, maximum=None):
    """Distance inside the limits, negative when a limit is broken."""
    if minimum is None and maximum is None:
        raise ValueError("a min or a max limit is needed")
    margins = []
    if minimum is not None:
        margins.append(value - minimum)
    if maximum is not None:
        margins.append(maximum - value)
    return min(margins)


def worst(pairs, minimum=None, maximum=None):
    """Return the (value, label) pair with the least margin.

    A tie keeps the pair that came first.
    """
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no runs to pick from")
    for limit in (minimum, maximum):
        if limit is not None and math.isnan(limit):
            raise ValueError("limit is NaN")
    for value, label in pairs:
        if value is None or math.isnan(value):
            raise ValueError(f"run {label!r} has no value")
    return min(pairs, key=lambda pair: margin(pair[0], minimum, maximum))
