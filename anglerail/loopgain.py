"""Loop gain of the closed follower from a series voltage injection."""

from dataclasses import dataclass

import numpy as np

from ._checks import finite, increasing, same_length
from .errors import MeasurementError


@dataclass(frozen=True)
class WorstCase:
    ugf_min: float
    ugf_min_level: float
    ugf_max: float
    ugf_max_level: float
    ratio: float
    pm_min: float
    pm_min_level: float


def loop_gain(v_out, v_inm):
    """T = -v(out)/v(inm), with the injection source between out and inm."""
    v_out = finite(v_out, "v(out)", complex)
    v_inm = finite(v_inm, "v(inm)", complex)
    same_length("v(out)", v_out, "v(inm)", v_inm)
    zero = np.flatnonzero(v_inm == 0)
    if zero.size:
        raise MeasurementError(f"v(inm) is zero at index {zero[0]}, loop gain undefined")
    return -v_out / v_inm


def unity_gain(freq, T):
    """Unity-gain frequency in Hz and phase margin in degrees of loop gain T."""
    freq = finite(freq, "frequency", min_length=2)
    T = finite(T, "loop gain", complex, min_length=2)
    same_length("frequency", freq, "loop gain", T)
    if (freq <= 0).any():
        raise MeasurementError(f"frequency {freq.min():g} Hz is not positive")
    increasing(freq, "frequency")

    # The follower's loop gain is positive at DC. A negative real part at the lowest
    # frequency is an open-loop pole in the right half plane: the closed loop can hold
    # while the gain is high, and its UGF and margin read normally, yet it is only
    # conditionally stable, so the level fails here.
    if T[0].real < 0:
        raise MeasurementError(
            f"loop gain {T[0]:.4g} at the lowest frequency {freq[0]:.4g} Hz has a negative "
            "real part: an open-loop pole in the right half plane (or T formed with the "
            "wrong sign)")

    magnitude = np.abs(T)
    if magnitude[0] <= 1:
        raise MeasurementError(
            f"loop gain {magnitude[0]:.4g} at the lowest frequency {freq[0]:.4g} Hz "
            "is not above 1")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasurementError(
            f"loop gain never drops below 1 up to {freq[-1]:.4g} Hz "
            f"(|T| = {magnitude[-1]:.4g} there)")
    k = int(below[0])
    if magnitude[k] == 0:
        raise MeasurementError(f"loop gain is zero at {freq[k]:.4g} Hz")

    # interpolate in log f
    log_magnitude = np.log(magnitude[k - 1:k + 1])
    log_freq = np.log(freq[k - 1:k + 1])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    ugf = np.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    phase = np.degrees(np.unwrap(np.angle(T)))
    phase_ugf = phase[k - 1] + fraction * (phase[k] - phase[k - 1])

    # A decade below the UGF the loop integrates, so T lags by about 90 degrees. A lead
    # there means T was formed with the wrong sign. The low-frequency phase can't tell,
    # because an open-loop pole in the right half plane also starts T at -180 degrees.
    decade_below = np.interp(np.log(max(ugf / 10, freq[0])), np.log(freq), phase)
    lag = float(np.angle(np.exp(1j * np.radians(decade_below)), deg=True))
    if not -180 < lag < 0:
        raise MeasurementError(
            f"loop gain phase a decade below the UGF is {lag:.1f} deg, expected a lag "
            "between 0 and -180 (T = -v(out)/v(inm))")

    # margin from -180, whichever turn the unwrapped phase is on
    pm = np.mod(phase_ugf, 360) - 180
    return float(ugf), float(pm)


def worst_over_levels(levels, ugf, pm):
    """Least and largest UGF, their ratio and the least phase margin over input levels."""
    levels = finite(levels, "levels")
    ugf = finite(ugf, "UGF")
    pm = finite(pm, "phase margin")
    same_length("levels", levels, "UGF", ugf)
    same_length("levels", levels, "phase margin", pm)
    if (ugf <= 0).any():
        raise MeasurementError(f"UGF {ugf.min():g} Hz is not positive")

    low, high, weak = int(np.argmin(ugf)), int(np.argmax(ugf)), int(np.argmin(pm))
    return WorstCase(
        ugf_min=float(ugf[low]),
        ugf_min_level=float(levels[low]),
        ugf_max=float(ugf[high]),
        ugf_max_level=float(levels[high]),
        ratio=float(ugf[high] / ugf[low]),
        pm_min=float(pm[weak]),
        pm_min_level=float(levels[weak]),
    )
