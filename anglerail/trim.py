"""Offset trim search over the sign-magnitude trim DAC."""

import operator
from dataclasses import dataclass, field

import numpy as np

from ._checks import number
from .errors import MeasurementError


@dataclass
class TrimResult:
    code: int
    sign: int
    magnitude: int
    untrimmed: float
    trimmed: float
    in_range: bool
    readings: int
    history: list = field(default_factory=list)


def _integer(value, name):
    try:
        return operator.index(value)
    except TypeError:
        raise MeasurementError(f"{name} must be an integer, got {value!r}") from None


def encode(sign, magnitude, bits=5):
    """Trim code with the sign above `bits` magnitude bits."""
    sign = _integer(sign, "trim sign")
    magnitude = _integer(magnitude, "trim magnitude")
    full = (1 << bits) - 1
    if sign not in (0, 1):
        raise MeasurementError(f"trim sign must be 0 or 1, got {sign}")
    if not 0 <= magnitude <= full:
        raise MeasurementError(f"trim magnitude {magnitude} is outside 0 to {full}")
    return sign << bits | magnitude


def decode(code, bits=5):
    """(sign, magnitude) of a trim code."""
    code = _integer(code, "trim code")
    if not 0 <= code < 1 << (bits + 1):
        raise MeasurementError(f"trim code {code} is outside 0 to {(1 << (bits + 1)) - 1}")
    return code >> bits, code & ((1 << bits) - 1)


def _read(measure, code):
    return number(measure(code), f"error at trim code {code}")


# Magnitude 0 always maps to code 0: we never read the sign bit alone, whose
# injection is not specified.
def _code(sign, magnitude, bits):
    return encode(sign, magnitude, bits) if magnitude else 0


def search(measure, polarity=+1, bits=5):
    """Find the trim code that brings measure(code) closest to zero.

    measure(code) sets the trim pins and returns the output error at mid-supply in volts,
    taken as out - inp. trim5 high lowers the output, so a positive error takes sign 1.
    Pass polarity=-1 for a measure that returns inp - out.
    """
    if polarity not in (1, -1):
        raise MeasurementError(f"trim polarity must be +1 or -1, got {polarity!r}")
    full = (1 << bits) - 1
    errors = {}
    history = []

    def read(code):
        if code not in errors:
            errors[code] = _read(measure, code)
            history.append((code, errors[code]))
        return errors[code]

    def result(code, in_range):
        sign, magnitude = decode(code, bits)
        return TrimResult(code, sign, magnitude, untrimmed, errors[code], in_range,
                          len(errors), history)

    # sign opposing the error
    untrimmed = read(0)
    sign = 1 if polarity * untrimmed > 0 else 0

    # successive approximation
    magnitude = 0
    for bit in reversed(range(bits)):
        trial = magnitude | 1 << bit
        if read(_code(sign, trial, bits)) * untrimmed > 0:
            magnitude = trial

    # still short at full scale
    if magnitude == full:
        end = errors[_code(sign, full, bits)]
        if abs(end) > abs(end - untrimmed) / full / 2:
            return result(_code(sign, full, bits), False)

    # best neighbour
    candidates = [_code(sign, m, bits) for m in (magnitude - 1, magnitude, magnitude + 1)
                  if 0 <= m <= full]
    if magnitude == 0:
        candidates.append(_code(1 - sign, 1, bits))
    best = min(candidates, key=lambda code: abs(read(code)))
    return result(best, True)


def dac_transfer(measure, sign, bits=5):
    """(signed mean LSB, range, errors) over every magnitude of one sign, in volts."""
    if sign not in (0, 1):
        raise MeasurementError(f"trim sign must be 0 or 1, got {sign!r}")
    full = (1 << bits) - 1
    errors = np.array([_read(measure, _code(sign, m, bits)) for m in range(full + 1)])
    span = errors[-1] - errors[0]
    return float(span / full), float(abs(span)), errors
