"""Follower output error and its worst values over input levels."""

import numpy as np

from ._checks import finite, number, same_length


def offset(v_out, v_in):
    """Signed follower error v_out - v_in in volts, scalar or array."""
    v_out = finite(v_out, "v(out)", scalar=True)
    v_in = finite(v_in, "v(in)", scalar=True)
    if v_out.ndim and v_in.ndim:
        same_length("v(out)", v_out, "v(in)", v_in)
    error = v_out - v_in
    return float(error) if error.ndim == 0 else error


def worst_magnitude(values):
    """Largest |value|."""
    return float(np.max(np.abs(finite(values, "offsets"))))


def step_across(levels, offsets, mid):
    """Largest offset change from the one at the level nearest mid."""
    levels = finite(levels, "levels")
    offsets = finite(offsets, "offsets")
    same_length("levels", levels, "offsets", offsets)
    mid = number(mid, "mid")

    reference = offsets[int(np.argmin(np.abs(levels - mid)))]
    return float(np.max(np.abs(offsets - reference)))
