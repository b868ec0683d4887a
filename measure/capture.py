"""Coarse capture: the overdrive a coarse comparator needs for its k to be set."""

from .adc import logic_level
from .search import threshold_from_trials
from .waves import MeasureError, falling_edges, rising_edges, value_at


def conversion_decisions(table, vdd, positive, negative, fired, decision, start=0.0, read_delay=0.3e-9):
    """(input, fired, k) of every conversion sampled after start.

    A conversion is sampled where top falls through half the supply, and its input is
    positive - negative there. fired is read where clkc starts to fall (through 0.9 of the
    supply), the last instant of the strobe before the comparator resets. k is read
    read_delay after kl rises, once the capture window has closed, and counts as set only
    above 70% of the supply. A decision that reaches the latch as the window closes leaves
    a runt on k that has not settled by then, and the converter loses it as well.
    """
    missing = [name for name in ["top", "clkc", "kl", positive, negative, fired, decision] if name not in table]
    if missing:
        raise MeasureError(f"columns missing: {', '.join(missing)}")
    instants = [t for t in falling_edges(table, "top", vdd / 2) if t >= start]
    strobe_ends = falling_edges(table, "clkc", 0.9 * vdd)
    closes = rising_edges(table, "kl", vdd / 2)
    decisions = []
    for instant in instants:
        end = [t for t in strobe_ends if t > instant]
        close = [t for t in closes if t > instant]
        if not end or not close:
            raise MeasureError(f"the conversion at {instant:.4g} s has no strobe end or kl edge before the end of the run")
        vin = value_at(table, positive, instant) - value_at(table, negative, instant)
        decisions.append((vin, logic_level(value_at(table, fired, end[0]), vdd) == 1,
                          value_at(table, decision, close[0] + read_delay) > 0.7 * vdd))
    return decisions


def own_threshold(trials, resolution, spread=0.0):
    """Input at which the comparator itself fires, from (input, fired) pairs: the middle of
    the bracket between the highest quiet and the lowest fired input, no wider than resolution.
    Near its threshold the same input can fire in one deck and stay quiet in another, so
    disorder within spread marks the threshold's band (measure.search.bracket)."""
    return threshold_from_trials(trials, resolution, spread)


def capture_threshold(trials):
    """Lowest input from which every larger input left k set, from (input, k) pairs.

    None when the largest input left k clear, so the comparator was never captured.
    """
    if not trials:
        raise MeasureError("no trials")
    lowest = None
    for vin, captured in sorted(trials, key=lambda trial: (trial[0], trial[1]), reverse=True):
        if not captured:
            break
        lowest = vin
    return lowest


def overdrive(trials, resolution, spread=0.0):
    """Overdrive beyond the own threshold from which k is always set, from (input, fired, k)
    triples, with the own and the capture threshold.

    When k was never set, the overdrive returned is the largest one tried, the capture
    threshold is None and the overdrive is only a lower bound.
    """
    own = own_threshold([(vin, fired) for vin, fired, _ in trials], resolution, spread)
    captured = [(vin, k) for vin, _, k in trials]
    stray = [vin for vin, fired, k in trials if k and not fired]
    if stray:
        raise MeasureError(f"k set without the comparator firing at {1e3 * stray[0]:.3f} mV")
    capture = capture_threshold(captured)
    if capture is None:
        return max(vin for vin, _ in captured) - own, own, None
    return capture - own, own, capture


def capture_brackets(trials):
    """(highest input with k clear, capture threshold) from (input, k) pairs; either end is
    None when no input fell on that side."""
    capture = capture_threshold(trials)
    clear = [vin for vin, k in trials if not k and (capture is None or vin < capture)]
    return (max(clear) if clear else None), capture


def worst_overdrive(overdrives):
    """Index of the largest overdrive (the first of equals) and that overdrive."""
    if not overdrives:
        raise MeasureError("no overdrives")
    index = max(range(len(overdrives)), key=lambda n: (overdrives[n], -n))
    return index, overdrives[index]
