"""Worst case of a figure over corners, against a row's limits."""


def margin(value, low=None, high=None):
    """Distance inside the limits; negative where a limit is missed."""
    if low is None and high is None:
        raise ValueError("a row needs a lower or an upper limit")
    return min(sign * (value - bar) for sign, bar in ((1, low), (-1, high)) if bar is not None)


def worst(results, low=None, high=None):
    """(corner, value) with the least margin. Ties keep the first given."""
    if not results:
        raise ValueError("no corner results to choose from")
    items = list(results.items()) if isinstance(results, dict) else list(results)
    for corner, value in items:
        if value != value:
            raise ValueError(f"corner {corner} has no value")
    return min(items, key=lambda item: margin(item[1], low, high))
