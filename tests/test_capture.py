import pytest

from measure.capture import (capture_brackets, capture_threshold, conversion_decisions, overdrive,
                             own_threshold, worst_overdrive)
from measure.search import bracket
from measure.waves import MeasureError

VDD = 1.2


def conversions(levels, own, capture):
    """A table of cycles of 5 ns: clk rises at each whole period, top falls 0.3 ns later, clkc
    is high from 0.6 to 1.8 ns and kl rises at 1.4 ns.

    The comparator fires above own and holds fired from 1.0 ns until clkc falls; k is set
    at 1.2 ns above capture and is clear before that, so a read at the wrong instant gives
    the wrong answer.
    """
    offsets = (0.0, 0.25e-9, 0.35e-9, 0.55e-9, 0.65e-9, 0.95e-9, 1.05e-9, 1.15e-9, 1.25e-9,
               1.35e-9, 1.45e-9, 1.75e-9, 1.8e-9, 1.85e-9, 2.5e-9, 4.9e-9)
    times = [5e-9 * n + offset for n in range(len(levels)) for offset in offsets]
    table = {name: [] for name in ["time", "top", "clkc", "kl", "inp", "inn", "fired", "k"]}
    for time in times:
        n, phase = int(time // 5e-9), time % 5e-9
        vin = levels[n]
        table["time"].append(time)
        table["top"].append(VDD if phase < 0.3e-9 else 0.0)
        table["clkc"].append(VDD if 0.6e-9 < phase < 1.8e-9 else 0.0)
        table["kl"].append(VDD if 1.4e-9 < phase < 2.5e-9 else 0.0)
        table["inp"].append(0.6 + vin / 2)
        table["inn"].append(0.6 - vin / 2)
        table["fired"].append(VDD if vin > own and 1.0e-9 < phase < 1.8e-9 else 0.0)
        table["k"].append(VDD if vin > capture and phase > 1.2e-9 else 0.0)
    return table


# decisions from waves
def test_decisions_read_input_strobe_end_and_window():
    table = conversions([-0.1, 0.0101, -0.1, 0.0099, -0.1, 0.051, -0.1, 0.049, -0.1], 0.01, 0.05)
    decisions = conversion_decisions(table, VDD, "inp", "inn", "fired", "k", start=10e-9, read_delay=0.3e-9)
    assert [round(vin, 6) for vin, _, _ in decisions] == [-0.1, 0.0099, -0.1, 0.051, -0.1, 0.049, -0.1]
    assert [(fired, k) for _, fired, k in decisions] == [
        (False, False), (False, False), (False, False), (True, True), (False, False), (True, False),
        (False, False)]


def test_decisions_count_a_runt_on_k_as_lost():
    table = conversions([-0.1, 0.1, -0.1, 0.1, -0.1], 0.01, 0.05)
    for index, time in enumerate(table["time"]):
        if 15e-9 < time < 20e-9 and table["k"][index] > 0:
            table["k"][index] = 0.6
    decisions = conversion_decisions(table, VDD, "inp", "inn", "fired", "k", start=0.0, read_delay=0.3e-9)
    assert [(fired, k) for _, fired, k in decisions][1:4] == [(True, True), (False, False), (True, False)]


def test_decisions_fail_without_edges_or_columns():
    table = conversions([0.0, 0.1], 0.01, 0.05)
    cut = {name: values[:-12] for name, values in table.items()}
    with pytest.raises(MeasureError):
        conversion_decisions(cut, VDD, "inp", "inn", "fired", "k")
    del table["kl"]
    with pytest.raises(MeasureError):
        conversion_decisions(table, VDD, "inp", "inn", "fired", "k")


# thresholds and overdrive
def test_overdrive_known_answer():
    trials = [(-0.2010, False, False), (-0.2005, False, False), (-0.2000, True, False),
              (-0.1500, True, False), (-0.1000, True, True), (-0.1200, True, False),
              (-0.1195, True, True), (-0.1100, True, True)]
    assert own_threshold([(vin, fired) for vin, fired, _ in trials], 0.6e-3) == pytest.approx(-0.20025)
    assert capture_threshold([(vin, k) for vin, _, k in trials]) == pytest.approx(-0.1195)
    assert capture_brackets([(vin, k) for vin, _, k in trials]) == (pytest.approx(-0.12), pytest.approx(-0.1195))
    value, own, capture = overdrive(trials, 0.6e-3)
    assert value == pytest.approx(0.08075)
    assert (own, capture) == (pytest.approx(-0.20025), pytest.approx(-0.1195))


def test_capture_needs_every_larger_input():
    # k set at 60 mV but lost again at 70 mV: capture starts above the last loss
    pairs = [(0.0, False), (0.06, True), (0.07, False), (0.08, True), (0.09, True)]
    assert capture_threshold(pairs) == pytest.approx(0.08)
    assert capture_threshold(list(reversed(pairs))) == pytest.approx(0.08)


def test_overdrive_never_captured_is_the_largest_tried():
    trials = [(-0.01, False, False), (0.0, True, False), (0.1, True, False), (0.05, True, False)]
    assert capture_threshold([(vin, k) for vin, _, k in trials]) is None
    value, own, capture = overdrive([(-0.0005, False, False), (0.0, True, False)] + trials[2:], 0.6e-3)
    assert (value, own, capture) == (pytest.approx(0.10025), pytest.approx(-0.00025), None)


def test_overdrive_fails_on_garbled_trials():
    with pytest.raises(MeasureError):
        overdrive([], 0.6e-3)
    with pytest.raises(MeasureError):
        capture_threshold([])
    # fired below a quiet input
    with pytest.raises(MeasureError):
        overdrive([(0.0, True, True), (0.0004, False, False), (0.1, True, True)], 0.6e-3)
    # nothing fired
    with pytest.raises(MeasureError):
        overdrive([(0.0, False, False), (0.1, False, False)], 0.6e-3)
    # k set without a fired decision
    with pytest.raises(MeasureError):
        overdrive([(0.0, False, True), (0.0004, True, True)], 0.6e-3)
    # own threshold unresolved
    with pytest.raises(MeasureError):
        overdrive([(0.0, False, False), (0.01, True, True)], 0.6e-3)


def test_bracket_takes_a_repeated_level_that_disagrees():
    # the same level fired once and stayed quiet once, 0.3 mV above a fired level
    trials = [(-0.2100, False), (-0.2003, True), (-0.2000, False), (-0.2000, True), (-0.1900, True)]
    for order in (trials, trials[::-1]):
        assert bracket(order, 0.5e-3) == (pytest.approx(-0.2003), pytest.approx(-0.2))
        assert own_threshold(order, 0.8e-3, 0.5e-3) == pytest.approx(-0.20015)
    assert bracket([(0.0, False), (0.0004, True)], 0.5e-3) == (pytest.approx(0.0), pytest.approx(0.0004))
    value, own, capture = overdrive([(vin, fired, fired and vin > -0.195) for vin, fired in trials], 0.8e-3,
                                    0.5e-3)
    assert (value, own, capture) == (pytest.approx(0.01015), pytest.approx(-0.20015), pytest.approx(-0.19))


def test_bracket_refuses_disorder_beyond_its_spread():
    with pytest.raises(MeasureError):
        bracket([(0.0, True), (0.0006, False), (0.01, True)], 0.5e-3)
    with pytest.raises(MeasureError):
        bracket([(0.0, True), (0.0004, False)], 0.0)
    assert bracket([(0.0, True), (0.01, True)], 0.5e-3) == (None, 0.0)
    with pytest.raises(MeasureError):
        own_threshold([(0.0, True), (0.01, True)], 0.8e-3, 0.5e-3)
    with pytest.raises(MeasureError):
        bracket([], 0.5e-3)
    # a disagreement band wider than the resolution leaves the threshold unresolved
    with pytest.raises(MeasureError):
        own_threshold([(0.0, True), (0.0005, False), (0.01, True)], 0.4e-3, 0.5e-3)


# worst of seven
def test_worst_overdrive_both_orders():
    assert worst_overdrive([0.5e-3, 80e-3, 2.5e-3]) == (1, 80e-3)
    assert worst_overdrive([2.5e-3, 80e-3, 0.5e-3][::-1]) == (1, 80e-3)
    assert worst_overdrive([0.1e-3, -0.2e-3]) == (0, 0.1e-3)
    assert worst_overdrive([-0.2e-3, 0.1e-3]) == (1, 0.1e-3)
    with pytest.raises(MeasureError):
        worst_overdrive([])
