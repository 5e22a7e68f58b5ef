# ============================================================================
# measure.py    Baseband vectors, cancellation and code arithmetic
# ============================================================================

"""Measurement arithmetic shared by the command benches and post scripts.

Vectors are complex numbers: the mean differential I output is the real part
and the mean differential Q output the imaginary part, in volts.
"""

import cmath
import math
import re

FULL_SCALE = 63
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s.*)?$")


class MeasureError(Exception):
    """A figure cannot be computed from what the simulation gave."""


# ----------------------------------------------------------------------------
# Reading simulator output
# ----------------------------------------------------------------------------

def read_values(text, names):
    """The last value printed as 'name = number' for each name; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
        elif re.match(r"^\s*([A-Za-z_]\w*)\s*=", line):
            name = line.split("=")[0].strip().lower()
            if name in names:
                raise MeasureError(f"{name} is not one number: {line.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    values = {name: found[name] for name in names}
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return values


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def level_of(code, half):
    """The signed DAC level in LSB of a 7-bit sign-magnitude code (bit 6 set is negative)."""
    if not 0 <= code <= 127:
        raise MeasureError(f"code {code} is not a 7-bit code")
    magnitude = (code & 63) + (0.5 if half else 0.0)
    return -magnitude if code & 64 else magnitude


def code_of(level):
    """The 7-bit code and HALF of a level, which is a whole or a half-odd number of LSB."""
    twice = round(2 * level)
    if abs(2 * level - twice) > 1e-9 or abs(level) > FULL_SCALE + 0.5:
        raise MeasureError(f"level {level} is not a DAC level")
    half = twice % 2 == 1
    magnitude = int((abs(twice) - (1 if half else 0)) // 2)
    negative = level < 0
    return (64 if negative else 0) | magnitude, half


def bits_of(code):
    """Bits 6 down to 0 of a code."""
    return [(code >> bit) & 1 for bit in range(6, -1, -1)]


def signed_code(text):
    """A code written as a signed number of LSB from -63 to 63."""
    try:
        value = int(text)
    except ValueError:
        raise MeasureError(f"code {text!r} is not a whole number") from None
    if not -FULL_SCALE <= value <= FULL_SCALE:
        raise MeasureError(f"code {value} is outside -63 to 63")
    return value


# ----------------------------------------------------------------------------
# Vectors
# ----------------------------------------------------------------------------

def axis_vectors(plus_i, minus_i, plus_q, minus_q, step):
    """Output change per LSB of each DAC axis, from codes step above and below a centre."""
    if step <= 0:
        raise MeasureError("the step between probe codes must be positive")
    return (plus_i - minus_i) / (2 * step), (plus_q - minus_q) / (2 * step)


def dac_vector(level_i, level_q, axis_i, axis_q):
    return level_i * axis_i + level_q * axis_q


def leakage_vector(at_pilot, level_i, level_q, axis_i, axis_q):
    """The carrier's own vector: the output at a pilot code less the DAC's part."""
    return at_pilot - dac_vector(level_i, level_q, axis_i, axis_q)


def cancellation_db(leakage, residual):
    """20 log10(|L| / |v_res|)."""
    if not (cmath.isfinite(leakage) and cmath.isfinite(residual)):
        raise MeasureError("a vector is not finite")
    if abs(leakage) == 0 or abs(residual) == 0:
        raise MeasureError("a vector is exactly zero, which no simulation gives")
    return 20 * math.log10(abs(leakage) / abs(residual))


def cancelling_levels(target, axis_i, axis_q, whole=True):
    """Levels (i, q) that bring the output target + level_i axis_i + level_q axis_q to zero.

    The axes need not be orthogonal. With whole, the levels are rounded to
    whole LSB and held inside full scale.
    """
    determinant = axis_i.real * axis_q.imag - axis_i.imag * axis_q.real
    if abs(determinant) < 1e-3 * abs(axis_i) * abs(axis_q):
        raise MeasureError("the DAC axes are parallel")
    level_i = (-target.real * axis_q.imag + target.imag * axis_q.real) / determinant
    level_q = (-axis_i.real * target.imag + axis_i.imag * target.real) / determinant
    if whole:
        level_i = max(-FULL_SCALE, min(FULL_SCALE, round(level_i)))
        level_q = max(-FULL_SCALE, min(FULL_SCALE, round(level_q)))
    return level_i, level_q


def comparator_threshold(samples, band=2e-3):
    """Input at which a comparator's decision turns from 0 to 1.

    samples are (input, decision) pairs from a sweep. Every input below the
    threshold must give 0 and every input above it 1, except within band of
    it, where a slow decision may go either way. The threshold is the middle
    of the gap between the highest 0 and the lowest 1.
    """
    lows = [value for value, decision in samples if not decision]
    highs = [value for value, decision in samples if decision]
    if not lows or not highs:
        raise MeasureError("the sweep never turned the comparator over")
    for value in lows + highs:
        if not math.isfinite(value):
            raise MeasureError("a sweep input is not finite")
    top_low, bottom_high = max(lows), min(highs)
    if top_low - bottom_high > band:
        raise MeasureError(f"the comparator decided 0 at {top_low:.4g} V above a 1 at {bottom_high:.4g} V")
    return (top_low + bottom_high) / 2


def span_lsb(leakage, axis_i, axis_q):
    """The carrier's size in LSB of the mean axis."""
    unit = (abs(axis_i) + abs(axis_q)) / 2
    if unit == 0:
        raise MeasureError("the DAC axes are zero")
    return abs(leakage) / unit


def worst(values, larger_is_worse=True):
    """(name, value) of the worst of named values."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    pick = max if larger_is_worse else min
    name = pick(values, key=lambda key: values[key])
    return name, values[name]
