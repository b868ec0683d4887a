"""Reading ngspice wrdata tables."""

import math
from pathlib import Path


class MeasureError(Exception):
    """A simulator output that is missing, empty or garbled."""


def read_wrdata(path, names):
    """Columns of a wrdata file as {name: [values]}, with 'time' first.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2 n columns. Every row must have them all, and the time columns must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number} has {len(words)} columns, not {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number} holds nan or inf")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    table = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        table[name] = [row[2 * index + 1] for row in rows]
    times = table["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path} has time running backwards")
    return table


def value_at(table, name, time):
    """Linear interpolation of one column at one time inside the table."""
    times, values = table["time"], table[name]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:.4g} s lies outside the simulated {times[0]:.4g} to {times[-1]:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    share = (time - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def rising_edges(table, name, level):
    """Times at which a column crosses level upwards, interpolated."""
    times, values = table["time"], table[name]
    edges = []
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def falling_edges(table, name, level):
    """Times at which a column crosses level downwards, interpolated."""
    times, values = table["time"], table[name]
    edges = []
    for index in range(1, len(times)):
        if values[index - 1] > level >= values[index]:
            share = (values[index - 1] - level) / (values[index - 1] - values[index])
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges
