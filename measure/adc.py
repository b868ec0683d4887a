"""Codes, static and dynamic errors of the converter against the ideal quantiser."""

from .waves import MeasureError, value_at

BITS = 6
CODES = 1 << BITS
SPAN = 0.8
LSB = SPAN / CODES


def ideal_code(vin):
    """Ideal 6-bit offset-binary code of a differential input in volts."""
    code = int((vin + SPAN / 2) // LSB)
    return min(max(code, 0), CODES - 1)


def code_centre(code):
    """Differential input at the centre of a code's bin."""
    if not 0 <= code < CODES:
        raise MeasureError(f"code {code} is outside 0..{CODES - 1}")
    return -SPAN / 2 + (code + 0.5) * LSB


def logic_level(volts, vdd):
    """0 or 1, or an error for a level between 30 and 70% of the supply."""
    if volts < 0.3 * vdd:
        return 0
    if volts > 0.7 * vdd:
        return 1
    raise MeasureError(f"{volts:.3f} V is neither a 0 nor a 1 at {vdd} V")


def read_code(table, names, time, vdd):
    """The code on bus names (MSB first) at one time."""
    code = 0
    for name in names:
        code = 2 * code + logic_level(value_at(table, name, time), vdd)
    return code


def worst_code_error(inputs, codes):
    """Largest |code - ideal code| over pairs of input voltage and output code."""
    if not inputs or len(inputs) != len(codes):
        raise MeasureError("inputs and codes must be non-empty and of equal length")
    return max(abs(code - ideal_code(vin)) for vin, code in zip(inputs, codes))


def missing_codes(codes):
    """How many of the 64 codes never occur."""
    return CODES - len(set(codes) & set(range(CODES)))


def residue_gain(points):
    """Least-squares slope of residue against vin - (100 k - 350 mV), through the origin.

    points are (vin, k, residue) in volts.
    """
    if len(points) < 2:
        raise MeasureError("residue gain needs two points or more")
    pairs = [(vin - (0.1 * k - 0.35), residue) for vin, k, residue in points]
    denominator = sum(x * x for x, _ in pairs)
    if denominator == 0:
        raise MeasureError("residue gain is undefined with every input at a segment centre")
    return sum(x * y for x, y in pairs) / denominator


def slope(points):
    """Least-squares slope of y against x, with an intercept, over (x, y) pairs."""
    if len(points) < 2:
        raise MeasureError("a slope needs two points or more")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise MeasureError("a slope is undefined with every x equal")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
