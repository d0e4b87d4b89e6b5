"""Parameters of the Verilog-A model from block runs, and its agreement with the macro."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from ._checks import finite, increasing, number, same_length
from .errors import MeasurementError

# The model's gm table has this many points from 0.1 V to VDD-0.1 V. The model is
# compared with the macro midway between them, where linear interpolation is furthest
# from a handover peak, and at both ends.
TABLE_POINTS = 25
LEVEL_MARGIN = 0.1
GRID_STEP = 0.05
FULL_SCALE = 31


@dataclass(frozen=True)
class Parameters:
    level_lo: float
    level_step: float
    gm: tuple
    cc: float
    fp2: float
    isat_rise: float
    isat_fall: float
    offset0: float
    shift_clear: float
    shift_set: float
    r_source: float
    r_sink: float
    idd: float
    tau_wake: float
    i_off_low: float
    i_off_high: float

    def card(self, name):
        """The .model line that the compiled angle_rail module takes."""
        values = {
            "level_lo": self.level_lo, "level_step": self.level_step,
            **{f"gm_{k:02d}": gm for k, gm in enumerate(self.gm)},
            "cc": self.cc, "fp2": self.fp2,
            "isat_rise": self.isat_rise, "isat_fall": self.isat_fall,
            "offset0": self.offset0, "shift_clear": self.shift_clear,
            "shift_set": self.shift_set, "r_source": self.r_source, "r_sink": self.r_sink,
            "idd": self.idd, "tau_wake": self.tau_wake,
            "i_off_low": self.i_off_low, "i_off_high": self.i_off_high,
        }
        lines = [f".model {name} angle_rail"]
        lines += [f"+ {key}={value:.6g}" for key, value in values.items()]
        return "\n".join(lines)


def _positive(value, name):
    value = number(value, name)
    if value <= 0:
        raise MeasurementError(f"{name} is {value:g}, expected a positive value")
    return value


def table_levels(vdd, points=TABLE_POINTS):
    """Input levels of the gm table, evenly spaced from 0.1 V to VDD-0.1 V."""
    vdd = _positive(vdd, "supply")
    if vdd <= 2 * LEVEL_MARGIN:
        raise MeasurementError(f"supply {vdd:g} V leaves no input range")
    return np.linspace(LEVEL_MARGIN, vdd - LEVEL_MARGIN, points)


def grid_levels(vdd):
    """Input levels 50 mV apart from 0.1 V to VDD-0.1 V."""
    vdd = _positive(vdd, "supply")
    count = int(np.floor((vdd - 2 * LEVEL_MARGIN) / GRID_STEP + 1e-6)) + 1
    if count < 2:
        raise MeasurementError(f"supply {vdd:g} V leaves no input range")
    return np.round(LEVEL_MARGIN + GRID_STEP * np.arange(count), 6)


def comparison_levels(vdd, points=TABLE_POINTS):
    """Input levels at both ends of the gm table and midway between its points."""
    table = table_levels(vdd, points)
    middle = (table[:-1] + table[1:]) / 2
    return np.round(np.concatenate([table[:1], middle, table[-1:]]), 6)


def gm_table(levels, n_difference, p_difference):
    """gm_total at each table level from the pairs' AC drain-current differences.

    The differences are taken per volt of differential input, each pair's inp side less
    its inm side, as the ammeters between ar_input and the summing circuit read them. The
    N pair's difference follows the input and the P pair's opposes it, and both add at
    the output, so gm_total = dN - dP. A pair whose share has the wrong sign is wired
    the wrong way round and fails here rather than cancelling its partner.
    """
    levels = finite(levels, "table levels", min_length=9)
    increasing(levels, "table levels")
    n_gm = finite(np.real(np.asarray(n_difference, dtype=complex)), "N pair difference")
    p_gm = -finite(np.real(np.asarray(p_difference, dtype=complex)), "P pair difference")
    same_length("table levels", levels, "N pair difference", n_gm)
    same_length("table levels", levels, "P pair difference", p_gm)

    # a pair that is off reads a few nS either way
    floor = -1e-3 * max(np.abs(n_gm).max(), np.abs(p_gm).max())
    for name, gm in (("N", n_gm), ("P", p_gm)):
        if (gm < floor).any():
            k = int(np.argmin(gm))
            raise MeasurementError(
                f"the {name} pair adds {gm[k]:.4g} S at {levels[k]:.3f} V, against the "
                "other pair: its drains are swapped")
    total = n_gm + p_gm
    if (total <= 0).any():
        k = int(np.argmin(total))
        raise MeasurementError(f"gm_total is {total[k]:.4g} S at {levels[k]:.3f} V")
    return total


def interpolate(levels, table, level):
    """gm between table points as the model takes it: linear, held beyond the ends."""
    return np.interp(level, levels, table)


def capacitance(freq, current):
    """Capacitance from the AC current of a source driving it with 1 V."""
    freq = _positive(freq, "frequency")
    current = complex(current)
    if not np.isfinite(current):
        raise MeasurementError(f"capacitor current is {current}")
    # the source's current runs from its plus node through it, against the capacitor's
    return _positive(-current.imag / (2 * np.pi * freq), "capacitance")


def pole_response(freq, fp2, fz):
    """Output per input current of the Miller output stage, times -j 2 pi f Cc."""
    return (1 - 1j * freq / fz) / (1 + 1j * freq / fp2)


def second_pole(freq, v_out, cc):
    """Second pole and right-half-plane zero from the output stage's transimpedance.

    Driven by a current into its gates, the Miller output stage with its load gives
    v_out = -(1 - s/z) / (s Cc (1 + s/p2)) above its low-frequency pole. We normalise
    by -s Cc and fit p2 and z (with a gain near 1) by least squares in log frequency.
    """
    freq = finite(freq, "frequency", min_length=8)
    increasing(freq, "frequency")
    v_out = finite(v_out, "output voltage", complex, min_length=8)
    same_length("frequency", freq, "output voltage", v_out)
    cc = _positive(cc, "Miller capacitance")
    normalised = -v_out * 1j * 2 * np.pi * freq * cc

    # the integrator holds where the normalised gain is near 1 at low frequency
    if not 0.7 < abs(normalised[0]) < 1.4:
        raise MeasurementError(
            f"output stage gain {abs(normalised[0]):.3g} times s Cc at {freq[0]:.3g} Hz "
            "is not near 1: it is not integrating there")

    def residual(log_values):
        gain, fp2, fz = np.exp(log_values)
        model = gain * pole_response(freq, fp2, fz)
        error = np.log(model / normalised)
        return np.concatenate([error.real, np.angle(model / normalised)])

    start = np.log([1.0, np.sqrt(freq[0] * freq[-1]), freq[-1]])
    result = least_squares(residual, start, method="lm")
    if not result.success:
        raise MeasurementError(f"the second-pole fit did not converge: {result.message}")
    gain, fp2, fz = np.exp(result.x)
    worst = np.abs(result.fun).max()
    if worst > 0.1:
        raise MeasurementError(
            f"the output stage departs from one pole and one zero by {worst:.3g} "
            "(log gain or radians)")
    if not freq[0] < fp2 < freq[-1]:
        raise MeasurementError(f"second pole {fp2:.4g} Hz lies outside the sweep")
    return float(fp2), float(fz), float(gain)


def quiescent_gate(gate, current, target):
    """Gate voltage at which the swept device carries the target current."""
    gate = finite(gate, "gate voltage", min_length=2)
    current = np.abs(finite(current, "drain current", min_length=2))
    same_length("gate voltage", gate, "drain current", current)
    target = _positive(target, "quiescent current")
    order = np.argsort(current)
    if not current[order[0]] < target < current[order[-1]]:
        raise MeasurementError(
            f"the sweep reaches {current.min():.3g} to {current.max():.3g} A, "
            f"not {target:.3g} A")
    increasing(current[order], "drain current over the sweep")
    return float(np.interp(np.log(target), np.log(current[order]), gate[order]))


def slew_currents(balanced, rising, falling):
    """Output current at full overdrive each way, less the balanced current."""
    balanced = number(balanced, "balanced output current")
    rise = number(rising, "rising output current") - balanced
    fall = balanced - number(falling, "falling output current")
    if rise <= 0 or fall <= 0:
        raise MeasurementError(
            f"overdrive moves the output current by {rise:.3g} A up and {-fall:.3g} A "
            "down: one direction has the wrong sign")
    return rise, fall


def trim_shifts(error_zero, error_clear, error_set, full_scale=FULL_SCALE):
    """Offset at code 0 and the error change per unit with the sign bit low and high."""
    error_zero = number(error_zero, "error at code 0")
    clear = (number(error_clear, "error at full scale, sign low") - error_zero) / full_scale
    set_ = (number(error_set, "error at full scale, sign high") - error_zero) / full_scale
    if clear * set_ >= 0:
        raise MeasurementError(
            f"the trim moves the error by {clear * 1e3:.3g} and {set_ * 1e3:.3g} mV per "
            "unit for the two signs, not in opposite directions")
    return error_zero, clear, set_


def wake_time_constant(time, current, edge):
    """Time from the pd edge until the current first reaches 1 - 1/e of its final value."""
    time = finite(time, "time", min_length=3)
    current = finite(current, "current", min_length=3)
    same_length("time", time, "current", current)
    increasing(time, "time")
    edge = number(edge, "pd edge")
    after = time >= edge
    if after.sum() < 3:
        raise MeasurementError(f"the record holds {after.sum()} points after the edge at {edge:g} s")
    time, current = time[after], current[after]
    final = current[-1]
    if final <= 0 or current[0] >= 0.5 * final:
        raise MeasurementError(
            f"the current goes from {current[0]:.3g} to {final:.3g} A after the edge: "
            "no wake from a dark bias")
    if abs(current[-1] - current[-len(current) // 10 - 1]) > 0.01 * final:
        raise MeasurementError("the current has not settled by the end of the record")
    crossed = np.flatnonzero(current >= (1 - np.exp(-1)) * final)
    k = crossed[0]
    level = (1 - np.exp(-1)) * final
    t = np.interp(level, [current[k - 1], current[k]], [time[k - 1], time[k]])
    return float(t - edge)


def rail_resistance(gap, current):
    """Output resistance from the voltage left to the rail at a drive current."""
    return _positive(gap, "gap to the rail") / _positive(abs(current), "output current")


@dataclass(frozen=True)
class Agreement:
    error_pct: float
    level: float
    errors_pct: np.ndarray


def agreement(levels, ugf_transistor, ugf_model):
    """Worst relative UGF error of the model over the comparison levels."""
    levels = finite(levels, "comparison levels", min_length=2)
    transistor = finite(ugf_transistor, "transistor UGF")
    model = finite(ugf_model, "model UGF")
    same_length("comparison levels", levels, "transistor UGF", transistor)
    same_length("comparison levels", levels, "model UGF", model)
    if (transistor <= 0).any() or (model <= 0).any():
        raise MeasurementError("a UGF is not positive")
    errors = (model / transistor - 1) * 100
    worst = int(np.argmax(np.abs(errors)))
    return Agreement(float(abs(errors[worst])), float(levels[worst]), errors)
