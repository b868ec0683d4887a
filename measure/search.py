"""Threshold search by bisection."""

from .adc import logic_level, read_code
from .waves import MeasureError, falling_edges, rising_edges, value_at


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


def sampled_trials(table, vdd, positive, negative, decision, start=0.0, comparator=None):
    """(input, fired) of every trial conversion after start.

    A conversion is sampled where top falls through half the supply, and it is
    a trial where the probe's flag (column trial, 0 or 1 V) is high there. Its
    input is positive - negative at that instant. Its decision is the level of
    column decision at the next rising clk edge, which is where the logic reads
    it. With comparator set, only trials whose probe bits (probe2..probe0)
    name that comparator are kept, and decision is a format string taking it.
    """
    needed = ["top", "clk", "trial", positive, negative]
    needed += ["probe0", "probe1", "probe2"] if comparator is not None else [decision]
    missing = [name for name in needed if name not in table]
    if missing:
        raise MeasureError(f"columns missing: {', '.join(missing)}")
    instants = [t for t in falling_edges(table, "top", vdd / 2) if t >= start]
    reads = rising_edges(table, "clk", vdd / 2)
    trials = []
    for instant in instants:
        if logic_level(value_at(table, "trial", instant), 1.0) == 0:
            continue
        name = decision
        if comparator is not None:
            if read_code(table, ["probe2", "probe1", "probe0"], instant, 1.0) != comparator:
                continue
            name = decision.format(comparator)
        after = [t for t in reads if t > instant]
        if not after:
            raise MeasureError(f"the trial at {instant:.4g} s has no decision before the end of the run")
        vin = value_at(table, positive, instant) - value_at(table, negative, instant)
        trials.append((vin, logic_level(value_at(table, name, after[0]), vdd) == 1))
    return trials


def bracket(trials, spread=0.0):
    """(highest input that did not fire, lowest input that fired) over trials.

    Either end is None when no trial fell on that side. Decisions that do not
    order with the input (a fired trial below one that did not fire) are an
    error, because then the comparator has no single threshold. With a spread,
    such trials no more than spread apart are the band in which the decision
    rests on the simulator's time steps, and that band is returned in order.
    """
    if not trials:
        raise MeasureError("no trials")
    quiet = [vin for vin, fired in trials if not fired]
    fired = [vin for vin, fired in trials if fired]
    low = max(quiet) if quiet else None
    high = min(fired) if fired else None
    if low is not None and high is not None and high <= low:
        if spread <= 0 or low - high > spread:
            raise MeasureError(f"decisions out of order: fired at {high:.6g} V, quiet at {low:.6g} V")
        return high, low
    return low, high


def threshold_from_trials(trials, resolution, spread=0.0):
    """Threshold from a bisection's trials: the middle of its bracket, which
    must be no wider than resolution."""
    low, high = bracket(trials, spread)
    if low is None or high is None:
        side = "above" if high is None else "below"
        raise MeasureError(f"every trial fell {side} the threshold, which lies outside the probed window")
    if high - low > resolution:
        raise MeasureError(f"bracket of {1e3 * (high - low):.3f} mV is wider than {1e3 * resolution:.3f} mV")
    return (low + high) / 2


def worst_comparator(errors):
    """Index of the largest |error| (the first of equals) and that error."""
    if not errors:
        raise MeasureError("no errors")
    index = max(range(len(errors)), key=lambda n: (abs(errors[n]), -n))
    return index, errors[index]
