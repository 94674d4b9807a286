# ----------------------------------------------------------------------------
# corners.py: worst-corner selection
# ----------------------------------------------------------------------------
"""Worst-corner selection: which corner's figure lies closest to (or furthest past) its limit."""

import math


def worst(figures, minimum=None, maximum=None):
    """(corner, value, margin) of the corner with the least margin to the limits.

    figures: {corner: value}; minimum and/or maximum: the row's bounds. margin is in the figure's
    unit, negative where the limit is missed. A figure that is not a number is the worst of all
    (it can't pass). Ties keep the first corner in the order given.
    """
    if not figures:
        raise ValueError("no corner values")
    if minimum is None and maximum is None:
        raise ValueError("a row needs a minimum or a maximum")

    def margin(value):
        if value is None or not math.isfinite(value):
            return -math.inf
        sides = []
        if minimum is not None:
            sides.append(value - minimum)
        if maximum is not None:
            sides.append(maximum - value)
        return min(sides)

    corner = min(figures, key=lambda name: margin(figures[name]))
    return corner, figures[corner], margin(figures[corner])
