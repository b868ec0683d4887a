import pytest

from measure.search import bracket, sampled_trials, threshold_from_trials, worst_comparator
from measure.waves import MeasureError

VDD = 1.2


def conversions(cycles, thresholds):
    """A table of cycles of 5 ns: clk rises at each whole period and top falls 0.3 ns later.

    cycles holds (input in volts, trial flag, comparator under trial). Each column of
    thresholds is a latch that fires above its threshold: it shows the decision of the
    conversion sampled in a cycle from 2.6 ns into that cycle until 0.5 ns into the next, and the
    opposite in between, so that a read at the wrong edge gives the wrong answer.
    """
    offsets = (-0.05e-9, 0.05e-9, 0.25e-9, 0.35e-9, 0.45e-9, 0.55e-9, 2.45e-9, 2.55e-9, 2.65e-9)
    times = sorted({0.0} | {5e-9 * n + offset for n in range(len(cycles)) for offset in offsets
                            if 5e-9 * n + offset > 0} | {5e-9 * len(cycles) + offset for offset in offsets[:4]})
    table = {name: [] for name in ["time", "top", "clk", "trial", "inp", "inn", "probe0", "probe1", "probe2"]}
    table.update({name: [] for name in thresholds})
    for time in times:
        n, phase = int(time // 5e-9), time % 5e-9
        vin, flag, comparator = cycles[min(n, len(cycles) - 1)]
        table["time"].append(time)
        table["clk"].append(VDD if 0 < phase < 2.5e-9 else 0.0)
        table["top"].append(VDD if phase < 0.3e-9 else 0.0)
        table["trial"].append(1.0 if flag and n < len(cycles) else 0.0)
        table["inp"].append(0.6 + vin / 2)
        table["inn"].append(0.6 - vin / 2)
        for bit in range(3):
            table[f"probe{bit}"].append(float((comparator >> bit) & 1))
        for name, threshold in thresholds.items():
            last = cycles[n - 1][0] > threshold if 0 < n <= len(cycles) else False
            if phase < 0.5e-9:
                shown = last
            elif phase > 2.6e-9 and n < len(cycles):
                shown = vin > threshold
            else:
                shown = not last
            table[name].append(VDD if shown else 0.0)
    return table


# trials from waves
def test_trials_read_input_and_next_edge_decision():
    table = conversions([(0.010, False, 0), (0.0301, True, 0), (0.0299, True, 0), (0.050, False, 0),
                         (0.0300, True, 0)], {"fired": 0.02995})
    trials = sampled_trials(table, VDD, "inp", "inn", "fired")
    assert [round(vin, 6) for vin, _ in trials] == [0.0301, 0.0299, 0.03]
    assert [fired for _, fired in trials] == [True, False, True]


def test_trials_follow_the_sign_of_the_input():
    table = conversions([(-0.0125, True, 0), (0.0125, True, 0), (0.0, False, 0)], {"fired": 0.0})
    trials = sampled_trials(table, VDD, "inn", "inp", "fired")
    assert [round(vin, 6) for vin, _ in trials] == [0.0125, -0.0125]


def test_trials_of_one_comparator_by_probe_bits():
    table = conversions([(0.0376, True, 3), (0.0625, True, 5), (0.0374, True, 3), (0.0, False, 0)],
                        {"f3": 0.0375, "f5": 0.0626})
    assert sampled_trials(table, VDD, "inp", "inn", "f{}", comparator=3) == [
        pytest.approx((0.0376, True)), pytest.approx((0.0374, False))]
    assert sampled_trials(table, VDD, "inp", "inn", "f{}", comparator=5) == [pytest.approx((0.0625, False))]


def test_trials_after_start_only():
    table = conversions([(0.01, True, 0), (0.02, True, 0), (0.0, False, 0)], {"fired": 0.015})
    assert sampled_trials(table, VDD, "inp", "inn", "fired", start=4e-9) == [pytest.approx((0.02, True))]


def test_trials_fail_without_a_decision_edge_or_a_column():
    table = conversions([(0.01, True, 0)], {"fired": 0.0})
    cut = {name: values[:-4] for name, values in table.items()}
    with pytest.raises(MeasureError):
        sampled_trials(cut, VDD, "inp", "inn", "fired")
    del table["trial"]
    with pytest.raises(MeasureError):
        sampled_trials(table, VDD, "inp", "inn", "fired")


# threshold from a bisection
def test_threshold_known_answer():
    trials = [(0.0, False), (6.4e-3, True), (3.2e-3, True), (1.6e-3, False), (2.4e-3, True),
              (2.0e-3, False), (2.2e-3, True), (2.1e-3, False), (2.15e-3, True)]
    assert bracket(trials) == (2.1e-3, 2.15e-3)
    assert threshold_from_trials(trials, 0.1e-3) == pytest.approx(2.125e-3)
    negative = [(-vin, not fired) for vin, fired in trials]
    assert threshold_from_trials(negative, 0.1e-3) == pytest.approx(-2.125e-3)


def test_threshold_fails_when_unresolved_or_outside():
    with pytest.raises(MeasureError):
        threshold_from_trials([(0.0, False), (1e-3, True)], 0.1e-3)
    with pytest.raises(MeasureError):
        threshold_from_trials([(0.0, False), (1e-3, False)], 0.1e-3)
    assert bracket([(0.0, False), (1e-3, False)]) == (1e-3, None)
    assert bracket([(0.0, True), (1e-3, True)]) == (None, 0.0)


def test_threshold_fails_on_disorder_or_no_trials():
    with pytest.raises(MeasureError):
        bracket([(1e-3, False), (0.5e-3, True)])
    with pytest.raises(MeasureError):
        threshold_from_trials([], 0.1e-3)


# worst comparator
def test_worst_comparator_both_orders_and_sign():
    assert worst_comparator([0.5e-3, -2.5e-3, 1.0e-3]) == (1, -2.5e-3)
    assert worst_comparator([1.0e-3, -2.5e-3, 0.5e-3][::-1]) == (1, -2.5e-3)
    assert worst_comparator([3.0e-3, -2.5e-3]) == (0, 3.0e-3)
    assert worst_comparator([-2.5e-3, 3.0e-3]) == (1, 3.0e-3)
    with pytest.raises(MeasureError):
        worst_comparator([])
