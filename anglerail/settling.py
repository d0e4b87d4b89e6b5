"""Step response figures: settling time, slew rate and final value."""

from dataclasses import dataclass

import numpy as np

from ._checks import finite, increasing, number, same_length
from .errors import MeasurementError


@dataclass(frozen=True)
class Settling:
    time: float
    settled: bool


def _record(t, v):
    t = finite(t, "time", min_length=2)
    v = finite(v, "v", min_length=2)
    same_length("time", t, "v", v)
    increasing(t, "time")
    return t, v


def _step_index(t, t_step):
    t_step = number(t_step, "t_step")
    if not t[0] <= t_step < t[-1]:
        raise MeasurementError(
            f"t_step {t_step:.6g} s is outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    return t_step, int(np.searchsorted(t, t_step, side="left"))


def settling_time(t, v, t_step, tol, final):
    """Time from t_step until v enters and stays within final +- tol."""
    t, v = _record(t, v)
    t_step, start = _step_index(t, t_step)
    tol = number(tol, "tol")
    final = number(final, "final")
    if tol <= 0:
        raise MeasurementError(f"tol {tol:g} is not positive")

    outside = np.flatnonzero(np.abs(v[start:] - final) > tol)
    if outside.size == 0:
        return Settling(0.0, True)
    k = start + int(outside[-1])
    if k == len(t) - 1:
        return Settling(float(t[-1] - t_step), False)

    # cross the band edge
    edge = final + tol if v[k] > final else final - tol
    crossing = t[k] + (edge - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return Settling(float(crossing - t_step), True)


def _crossing(t, v, level, direction, start, name):
    past = np.flatnonzero(direction * (v[start:] - level) >= 0)
    if past.size == 0:
        raise MeasurementError(f"v never crosses the {name} level {level:.6g} V")
    k = start + int(past[0])
    if k == 0 or direction * (v[k - 1] - level) >= 0:
        raise MeasurementError(f"v is already past the {name} level {level:.6g} V at t_step")
    return t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]), k


def slew_rate(t, v, t_step, v_start, v_end):
    """Slew rate in V/s between the 20% and 80% crossings, positive for either edge."""
    t, v = _record(t, v)
    t_step, start = _step_index(t, t_step)
    v_start = number(v_start, "v_start")
    v_end = number(v_end, "v_end")
    swing = v_end - v_start
    if swing == 0:
        raise MeasurementError("v_start equals v_end, no swing to measure")

    direction = np.sign(swing)
    t20, k20 = _crossing(t, v, v_start + 0.2 * swing, direction, start, "20%")
    t80, _ = _crossing(t, v, v_start + 0.8 * swing, direction, k20, "80%")
    return float(0.6 * abs(swing) / (t80 - t20))


def final_value(t, v, t_from):
    """Mean of the samples of v at t >= t_from.

    Samples are weighted equally, so give it a uniformly sampled record; ngspice's
    own time steps bunch up at edges (use `linearize` first).
    """
    t, v = _record(t, v)
    t_from = number(t_from, "t_from")
    tail = v[t >= t_from]
    if tail.size == 0:
        raise MeasurementError(f"no samples at or after t_from {t_from:.6g} s")
    return float(tail.mean())


def held_from(t, held, t_from):
    """Time from t_from after which every condition in `held` stays true to the end.

    `held` is a boolean array, or a list of them, sampled at t. A record that ends
    with a condition false gives its own length from t_from and settled False.
    """
    t = finite(t, "time", min_length=2)
    increasing(t, "time")
    t_from = number(t_from, "t_from")
    if not t[0] <= t_from < t[-1]:
        raise MeasurementError(
            f"t_from {t_from:.6g} s is outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")

    conditions = [held] if np.ndim(held) == 1 else list(held)
    if not conditions:
        raise MeasurementError("no conditions to hold")
    every = np.ones(len(t), dtype=bool)
    for n, condition in enumerate(conditions):
        condition = np.asarray(condition)
        if condition.dtype != bool:
            raise MeasurementError(f"condition {n} is not boolean")
        same_length("time", t, f"condition {n}", condition)
        every &= condition

    if not every[-1]:
        return Settling(float(t[-1] - t_from), False)
    broken = np.flatnonzero(~every)
    if broken.size == 0 or t[broken[-1] + 1] <= t_from:
        return Settling(0.0, True)
    return Settling(float(t[broken[-1] + 1] - t_from), True)
