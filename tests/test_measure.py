import math

import pytest

from measure.adc import (LSB, code_centre, ideal_code, logic_level, missing_codes, read_code,
                         residue_gain, slope, worst_code_error)
from measure.power import average, supply_power
from measure.search import bisect_threshold, worst_error
from measure.waves import MeasureError, falling_edges, read_wrdata, rising_edges, value_at


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


# ideal quantiser
def test_ideal_code_ends_and_steps():
    assert LSB == pytest.approx(12.5e-3)
    assert ideal_code(-0.5) == 0
    assert ideal_code(0.5) == 63
    assert ideal_code(-0.4 + 0.4 * LSB) == 0
    assert ideal_code(-0.4 + 1.6 * LSB) == 1
    assert ideal_code(0.001) == 32
    assert ideal_code(-0.001) == 31


def test_code_centre_round_trip():
    for code in range(64):
        assert ideal_code(code_centre(code)) == code
    assert code_centre(32) == pytest.approx(LSB / 2)
    with pytest.raises(MeasureError):
        code_centre(64)


def test_worst_code_error_both_orders():
    inputs = [code_centre(10), code_centre(40)]
    assert worst_code_error(inputs, [10, 42]) == 2
    assert worst_code_error(inputs[::-1], [42, 10]) == 2
    assert worst_code_error(inputs, [11, 40]) == 1
    with pytest.raises(MeasureError):
        worst_code_error(inputs, [10])


def test_missing_codes():
    assert missing_codes(list(range(64))) == 0
    assert missing_codes([code for code in range(64) if code != 37] + [36]) == 1
    assert missing_codes([]) == 64


def test_residue_gain_known_slope():
    points = [(vin, 4, 0.78 * (vin - 0.05)) for vin in (0.0, 0.03, 0.07, 0.1)]
    assert residue_gain(points) == pytest.approx(0.78)
    points = [(vin, 2, -0.39 * (vin + 0.15)) for vin in (-0.2, -0.1)]
    assert residue_gain(points) == pytest.approx(-0.39)


def test_slope_with_offset_and_sign():
    assert slope([(x, 0.85 * x + 0.02) for x in (-0.3, -0.1, 0.2, 0.35)]) == pytest.approx(0.85)
    assert slope([(x, -0.42 * x - 0.1) for x in (0.35, -0.3)]) == pytest.approx(-0.42)
    with pytest.raises(MeasureError):
        slope([(0.1, 0.2)])
    with pytest.raises(MeasureError):
        slope([(0.1, 0.2), (0.1, 0.3)])


# reading simulator output
def test_read_wrdata_and_interpolate(tmp_path):
    path = write_table(tmp_path / "a.txt", [[0, 0, 0, 1], [1e-9, 1.2, 1e-9, 0]])
    table = read_wrdata(path, ["x", "y"])
    assert value_at(table, "x", 0.25e-9) == pytest.approx(0.3)
    assert value_at(table, "y", 0.25e-9) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        value_at(table, "x", 2e-9)


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 x\n1e-9 2 1e-9 3\n", "0 nan 0 1\n1 2 1 3\n",
                                  "1 0 1 0\n0 0 0 0\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["x", "y"])


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["x"])


def test_rising_edges_not_falling(tmp_path):
    rows = [[t * 1e-9, v] for t, v in [(0, 0), (1, 1.2), (2, 1.2), (3, 0), (4, 0), (5, 1.2)]]
    table = read_wrdata(write_table(tmp_path / "c.txt", rows), ["c"])
    assert rising_edges(table, "c", 0.6) == pytest.approx([0.5e-9, 4.5e-9])


def test_falling_edges_not_rising(tmp_path):
    rows = [[t * 1e-9, v] for t, v in [(0, 0), (1, 1.2), (2, 1.2), (3, 0), (4, 0), (5, 1.2)]]
    table = read_wrdata(write_table(tmp_path / "f.txt", rows), ["c"])
    assert falling_edges(table, "c", 0.6) == pytest.approx([2.5e-9])
    assert falling_edges(table, "c", 0.3) == pytest.approx([2.75e-9])


def test_read_code_msb_first(tmp_path):
    rows = [[0, 1.2, 0, 0.0, 0, 0.0, 0, 1.2], [1e-9, 1.2, 1e-9, 0.0, 1e-9, 0.0, 1e-9, 1.2]]
    table = read_wrdata(write_table(tmp_path / "d.txt", rows), ["b3", "b2", "b1", "b0"])
    assert read_code(table, ["b3", "b2", "b1", "b0"], 0.5e-9, 1.2) == 9
    assert read_code(table, ["b0", "b1", "b2", "b3"], 0.5e-9, 1.2) == 9


def test_logic_level_rejects_middle():
    assert logic_level(0.1, 1.2) == 0
    assert logic_level(1.1, 1.2) == 1
    with pytest.raises(MeasureError):
        logic_level(0.6, 1.2)


# bisection
def test_bisection_finds_threshold():
    assert bisect_threshold(lambda v: v > 3.3e-3, -0.05, 0.05, 1e-5) == pytest.approx(3.3e-3, abs=1e-5)
    assert bisect_threshold(lambda v: v > -7.1e-3, -0.05, 0.05, 1e-5) == pytest.approx(-7.1e-3, abs=1e-5)


def test_bisection_rejects_inverted_comparator():
    with pytest.raises(MeasureError):
        bisect_threshold(lambda v: v < 0.0, -0.05, 0.05, 1e-5)
    with pytest.raises(MeasureError):
        bisect_threshold(lambda v: v > 0.1, -0.05, 0.05, 1e-5)


def test_worst_error_both_orders():
    assert worst_error([1.0, -3.0], [0.0, 0.0]) == (3.0, -1.0)
    assert worst_error([-3.0, 1.0], [0.0, 0.0]) == (3.0, -1.0)
    with pytest.raises(MeasureError):
        worst_error([], [])


# power
def test_average_of_ramp_and_supply_sign(tmp_path):
    rows = [[0, 0.0], [2e-9, -2e-3], [4e-9, -2e-3]]
    table = read_wrdata(write_table(tmp_path / "p.txt", rows), ["i"])
    assert average(table, "i", 0, 2e-9) == pytest.approx(-1e-3)
    assert supply_power(table, {"i": 1.2}, 2e-9, 4e-9) == pytest.approx(2.4e-3)
    with pytest.raises(MeasureError):
        average(table, "i", 0, 5e-9)
    assert not math.isclose(supply_power(table, {"i": 1.2}, 0, 4e-9), 2.4e-3)
