"""Input checks shared by the measurement modules."""

import numpy as np

from .errors import MeasurementError


def finite(values, name, dtype=float, min_length=1, scalar=False):
    """Return values as a finite numpy array, or raise naming the quantity."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name} is not numeric: {exc}") from None
    if dtype is float and np.iscomplexobj(array):
        raise MeasurementError(f"{name} is complex, expected real values")
    try:
        array = array.astype(dtype)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None

    if array.ndim == 0 and scalar:
        if not np.isfinite(array):
            raise MeasurementError(f"{name} is {array.item()}")
        return array
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasurementError(
            f"{name} has {array.size} points, need at least {min_length}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasurementError(f"{name} is {array[bad[0]]} at index {bad[0]}")
    return array


def same_length(first_name, first, second_name, second):
    if len(first) != len(second):
        raise MeasurementError(
            f"{first_name} has {len(first)} points but {second_name} has {len(second)}")


def increasing(values, name):
    steps = np.flatnonzero(np.diff(values) <= 0)
    if steps.size:
        i = steps[0]
        raise MeasurementError(
            f"{name} is not strictly increasing at index {i + 1} "
            f"({values[i]:.6g} then {values[i + 1]:.6g})")


def number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return value
