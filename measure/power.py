"""Average power from simulated supply currents."""

from .waves import MeasureError


def average(table, name, start, stop):
    """Time average of one column over [start, stop], by the trapezoid rule."""
    times, values = table["time"], table[name]
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the simulation")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += (at_left + at_right) / 2 * (right - left)
    return total / (stop - start)


def supply_power(table, supplies, start, stop):
    """Power drawn from sources, as {current column: volts}.

    ngspice gives a source's branch current as flowing into its positive node,
    so a supply that delivers power shows a negative current.
    """
    return sum(-volts * average(table, name, start, stop) for name, volts in supplies.items())
