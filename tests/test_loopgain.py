import numpy as np
import pytest
from scipy.optimize import brentq

from anglerail.errors import MeasurementError
from anglerail.loopgain import loop_gain, unity_gain, worst_over_levels

FREQ = np.logspace(0, 9, 9 * 20 + 1)


def poles(a0, poles_hz, freq=FREQ):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    gain = a0 * np.ones_like(s)
    for pole in poles_hz:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def exact(a0, poles_hz):
    """UGF from |T| = 1 and PM = 180 - sum(atan(f/p)), solved on the formula."""
    log_ugf = brentq(lambda x: np.log(abs(poles(a0, poles_hz, [10.0 ** x])[0])), 0, 9,
                     xtol=1e-12)
    ugf = 10.0 ** log_ugf
    pm = 180 - sum(np.degrees(np.arctan(ugf / pole)) for pole in poles_hz)
    return ugf, pm


def check(a0, poles_hz):
    ugf, pm = unity_gain(FREQ, poles(a0, poles_hz))
    ugf_exact, pm_exact = exact(a0, poles_hz)
    assert ugf == pytest.approx(ugf_exact, rel=0.005)
    assert pm == pytest.approx(pm_exact, abs=0.3)
    return pm_exact


def test_two_pole():
    pm_exact = check(1e4, [100.0, 3e6])
    assert 70 < pm_exact < 75


def test_single_pole_near_90():
    assert check(1e4, [100.0]) == pytest.approx(90, abs=0.01)


def test_ugf_at_second_pole_gives_45():
    p1, p2 = 10.0, 1e6
    a0 = np.sqrt(2) * np.hypot(1, p2 / p1)
    assert exact(a0, [p1, p2])[0] == pytest.approx(p2, rel=1e-9)
    assert check(a0, [p1, p2]) == pytest.approx(45, abs=0.01)


def test_three_pole_below_45():
    assert check(1e4, [100.0, 0.8e6, 2e6]) < 45


def test_three_pole_unstable_phase_past_180():
    assert check(1e4, [100.0, 300e3, 500e3]) < 0


def right_half_plane(a0, rhp_hz, poles_hz, freq=FREQ):
    """-a0/(1 - s/p) times left-half-plane poles: a negative DC gain from a pole at +p."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return -poles(a0, poles_hz, freq) / (1 - s / (2 * np.pi * rhp_hz))


def test_right_half_plane_pole_fails():
    # the case of M19 without its cascode at ff: a pole near 4 Hz, 108 dB at 10 mHz
    freq = np.logspace(-2, 9, 11 * 20 + 1)
    with pytest.raises(MeasurementError, match="right half plane"):
        unity_gain(freq, right_half_plane(2.5e5, 4.0, [3e6], freq))


def test_right_half_plane_pole_fails_above_its_frequency_too():
    # a sweep that starts above the pole still starts with a negative real part
    freq = np.logspace(2, 9, 7 * 20 + 1)
    T = right_half_plane(2.5e5, 4.0, [3e6], freq)
    assert T[0].real < 0
    with pytest.raises(MeasurementError, match="right half plane"):
        unity_gain(freq, T)


def test_left_half_plane_pole_of_same_size_passes():
    freq = np.logspace(-2, 9, 11 * 20 + 1)
    ugf, pm = unity_gain(freq, poles(2.5e5, [4.0, 3e6], freq))
    assert ugf == pytest.approx(1e6, rel=0.05)
    assert 55 < pm < 80


def test_right_half_plane_pole_with_wrong_sign():
    freq = np.logspace(-2, 9, 11 * 20 + 1)
    with pytest.raises(MeasurementError, match="phase"):
        unity_gain(freq, -right_half_plane(2.5e5, 4.0, [3e6], freq))


def test_loop_gain_from_series_injection():
    gain = poles(1e4, [100.0, 3e6])
    v_inm = 1 / (1 + gain)
    v_out = -gain * v_inm
    np.testing.assert_allclose(loop_gain(v_out, v_inm), gain, rtol=1e-12)


def test_loop_gain_zero_inm():
    with pytest.raises(MeasurementError, match="v\\(inm\\) is zero"):
        loop_gain([1.0, 2.0], [0.5, 0.0])


def test_starts_below_unity():
    with pytest.raises(MeasurementError, match="lowest frequency"):
        unity_gain(FREQ, poles(0.5, [100.0]))


def test_never_drops_below_unity():
    freq = FREQ[FREQ <= 1e5]
    with pytest.raises(MeasurementError, match="never drops below 1"):
        unity_gain(freq, poles(1e4, [100.0, 3e6], freq))


def test_wrong_sign_of_loop_gain():
    with pytest.raises(MeasurementError, match="negative real part"):
        unity_gain(FREQ, -poles(1e4, [100.0, 3e6]))


@pytest.mark.parametrize("freq, gain, match", [
    (FREQ, np.where(FREQ == FREQ[40], np.nan, poles(1e4, [100.0])), "loop gain is .*nan.* at index 40"),
    (FREQ[:-1], poles(1e4, [100.0]), "points"),
    ([1.0], [10.0], "at least 2"),
    (FREQ[::-1], poles(1e4, [100.0]), "increasing"),
])
def test_bad_sweeps(freq, gain, match):
    with pytest.raises(MeasurementError, match=match):
        unity_gain(freq, gain)


LEVELS = [0.1, 1.65, 3.2]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_minimum_last(order):
    worst = worst_over_levels(LEVELS[::order], [3e6, 5e6, 2e6][::order],
                              [70.0, 55.0, 62.0][::order])
    assert (worst.ugf_min, worst.ugf_min_level) == (2e6, 3.2)
    assert (worst.ugf_max, worst.ugf_max_level) == (5e6, 1.65)
    assert worst.ratio == pytest.approx(2.5)
    assert (worst.pm_min, worst.pm_min_level) == (55.0, 1.65)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_minimum_first(order):
    worst = worst_over_levels(LEVELS[::order], [1e6, 4e6, 3e6][::order],
                              [48.0, 60.0, 66.0][::order])
    assert (worst.ugf_min, worst.ugf_min_level) == (1e6, 0.1)
    assert (worst.ugf_max, worst.ugf_max_level) == (4e6, 1.65)
    assert worst.ratio == pytest.approx(4.0)
    assert (worst.pm_min, worst.pm_min_level) == (48.0, 0.1)


def test_worst_rejects_mismatch_and_nan():
    with pytest.raises(MeasurementError, match="phase margin"):
        worst_over_levels(LEVELS, [1e6, 2e6, 3e6], [50.0, 60.0])
    with pytest.raises(MeasurementError, match="UGF"):
        worst_over_levels(LEVELS, [1e6, np.nan, 3e6], [50.0, 60.0, 70.0])
