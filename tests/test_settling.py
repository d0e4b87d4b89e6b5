import numpy as np
import pytest

from anglerail.errors import MeasurementError
from anglerail.settling import Settling, final_value, held_from, settling_time, slew_rate

TAU = 1e-6
T_STEP = 2e-6
TIME = np.linspace(0, 20e-6, 20001)


def exponential(v_start, v_end, time=TIME):
    after = v_end + (v_start - v_end) * np.exp(-(time - T_STEP) / TAU)
    return np.where(time >= T_STEP, after, v_start)


@pytest.mark.parametrize("v_start, v_end", [(1.15, 2.15), (2.15, 1.15)])
def test_exponential_step(v_start, v_end):
    result = settling_time(TIME, exponential(v_start, v_end), T_STEP, 1e-3, v_end)
    assert result.settled
    assert result.time == pytest.approx(TAU * np.log(1 / 1e-3), rel=1e-4)


def test_never_settles():
    time = TIME[TIME <= T_STEP + 3 * TAU]
    result = settling_time(time, exponential(1.15, 2.15, time), T_STEP, 1e-3, 2.15)
    assert not result.settled
    assert result.time == pytest.approx(time[-1] - T_STEP)
    assert result.time == pytest.approx(3 * TAU, rel=1e-3)


def test_overshoot_counts_last_exit():
    # Enters the 10 mV band at 0.99 us, leaves it at 1.2 us on the overshoot and
    # comes back for good at 2.8 us.
    corners_t = [0, T_STEP, T_STEP + 1e-6, T_STEP + 2e-6, T_STEP + 3e-6, 20e-6]
    corners_v = [0.0, 0.0, 1.0, 1.05, 1.0, 1.0]
    v = np.interp(TIME, corners_t, corners_v)
    result = settling_time(TIME, v, T_STEP, 0.01, 1.0)
    assert result.settled
    assert result.time == pytest.approx(2.8e-6, rel=1e-6)


def test_already_inside():
    v = np.full_like(TIME, 1.0)
    assert settling_time(TIME, v, T_STEP, 1e-3, 1.0) == Settling(0.0, True)


@pytest.mark.parametrize("change, match", [
    (lambda t, v: (t, np.where(t == t[500], np.nan, v)), "v is nan at index 500"),
    (lambda t, v: (np.where(t == t[500], t[499], t), v), "not strictly increasing at index 500"),
    (lambda t, v: (t, v[:-1]), "points"),
])
def test_bad_records(change, match):
    t, v = change(TIME, exponential(0.0, 1.0))
    with pytest.raises(MeasurementError, match=match):
        settling_time(t, v, T_STEP, 1e-3, 1.0)


@pytest.mark.parametrize("t_step", [-1e-6, 20e-6, 25e-6, np.nan])
def test_step_outside_record(t_step):
    with pytest.raises(MeasurementError, match="t_step"):
        settling_time(TIME, exponential(0.0, 1.0), t_step, 1e-3, 1.0)


@pytest.mark.parametrize("v_start, v_end, slope", [(0.3, 1.5, 2e6), (3.0, 0.3, -3e6)])
def test_slew_of_ramp(v_start, v_end, slope):
    ramp_start = T_STEP + 0.5e-6
    v = np.clip(v_start + slope * (TIME - ramp_start), min(v_start, v_end), max(v_start, v_end))
    v = np.where(TIME < ramp_start, v_start, v)
    assert slew_rate(TIME, v, T_STEP, v_start, v_end) == pytest.approx(abs(slope), rel=1e-6)


def test_slew_on_exponential():
    # 20% to 80% of an exponential takes tau*ln(4)
    rate = slew_rate(TIME, exponential(0.0, 1.0), T_STEP, 0.0, 1.0)
    assert rate == pytest.approx(0.6 / (TAU * np.log(4)), rel=1e-4)


def test_slew_missing_crossing():
    time = TIME[TIME <= T_STEP + 1e-6]
    with pytest.raises(MeasurementError, match="80%"):
        slew_rate(time, exponential(0.0, 1.0, time), T_STEP, 0.0, 1.0)
    with pytest.raises(MeasurementError, match="20%"):
        slew_rate(TIME, exponential(0.0, 1.0), T_STEP, 1.0, 0.0)


def test_final_value():
    v = np.where(TIME >= 15e-6, 0.9 + 1e-3 * (-1) ** np.arange(TIME.size), 5.0)
    assert final_value(TIME, v, 15e-6) == pytest.approx(0.9, abs=1e-6)
    with pytest.raises(MeasurementError, match="t_from"):
        final_value(TIME, v, 30e-6)


# start-up: every condition must hold from one time to the end
START_TIME = np.linspace(0, 100e-6, 1001)


def test_held_from_takes_the_latest_condition():
    early = START_TIME >= 20e-6
    late = START_TIME >= 35e-6
    for order in ([early, late], [late, early]):
        result = held_from(START_TIME, order, 10e-6)
        assert result.settled
        assert result.time == pytest.approx(25e-6)


def test_held_from_counts_a_late_dropout():
    dropout = (START_TIME >= 20e-6) & ~((START_TIME > 60e-6) & (START_TIME < 70e-6))
    result = held_from(START_TIME, dropout, 10e-6)
    assert result.settled
    assert result.time == pytest.approx(60e-6, abs=0.2e-6)


def test_held_from_before_t_from_is_zero():
    result = held_from(START_TIME, START_TIME >= 5e-6, 10e-6)
    assert result == Settling(0.0, True)


def test_held_from_never_settles():
    stuck = START_TIME < 50e-6
    result = held_from(START_TIME, [START_TIME >= 0, stuck], 10e-6)
    assert not result.settled
    assert result.time == pytest.approx(90e-6)


def test_held_from_rejects_bad_input():
    with pytest.raises(MeasurementError):
        held_from(START_TIME, START_TIME.astype(float), 10e-6)
    with pytest.raises(MeasurementError):
        held_from(START_TIME, START_TIME[:-1] > 0, 10e-6)
    with pytest.raises(MeasurementError):
        held_from(START_TIME, START_TIME > 0, 200e-6)
    with pytest.raises(MeasurementError):
        held_from(START_TIME, [], 10e-6)
