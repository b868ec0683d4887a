"""Threshold search by bisection."""

from .waves import MeasureError


def bisect_threshold(fires, low, high, resolution):
    """Input at which a comparator starts to fire, to within resolution.

    fires(v) is True when the comparator's output is 1 at input v. It must be
    False at low and True at high, so the threshold lies between them.
    """
    if not high > low or resolution <= 0:
        raise MeasureError("bisection needs low < high and a positive resolution")
    if fires(low):
        raise MeasureError(f"the comparator fires at the lower bound {low}")
    if not fires(high):
        raise MeasureError(f"the comparator does not fire at the upper bound {high}")
    while high - low > resolution:
        middle = (low + high) / 2
        if fires(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def worst_error(thresholds, targets):
    """Largest |threshold - target| and the signed mean error."""
    if not thresholds or len(thresholds) != len(targets):
        raise MeasureError("thresholds and targets must be non-empty and of equal length")
    errors = [threshold - target for threshold, target in zip(thresholds, targets)]
    return max(abs(error) for error in errors), sum(errors) / len(errors)
