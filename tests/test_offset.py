import numpy as np
import pytest

from anglerail.errors import MeasurementError
from anglerail.offset import offset, step_across, worst_magnitude


def test_offset_signed():
    assert offset(1.6512, 1.65) == pytest.approx(1.2e-3)
    assert offset(0.0991, 0.1) == pytest.approx(-0.9e-3)
    assert isinstance(offset(1.0, 1.0), float)


def test_offset_arrays():
    np.testing.assert_allclose(offset([0.1012, 1.6495], [0.1, 1.65]), [1.2e-3, -0.5e-3])
    np.testing.assert_allclose(offset([0.1012, 1.6495], 0.1), [1.2e-3, 1.5495])


def test_worst_magnitude_takes_negative():
    assert worst_magnitude([1e-3, -2e-3, 0.5e-3]) == pytest.approx(2e-3)


def test_step_across_handover():
    levels = [0.1, 0.5, 0.9, 1.3]
    offsets = [1e-3, 1.5e-3, -0.5e-3, 2e-3]
    assert step_across(levels, offsets, 0.85) == pytest.approx(2.5e-3)
    assert step_across(levels, offsets, 0.45) == pytest.approx(2.0e-3)


@pytest.mark.parametrize("call, match", [
    (lambda: offset([1.0, np.nan], [1.0, 1.0]), "v\\(out\\) is nan at index 1"),
    (lambda: offset(np.nan, 1.0), "v\\(out\\) is nan"),
    (lambda: offset([1.0, 2.0], [1.0]), "points"),
    (lambda: offset([], []), "0 points"),
    (lambda: worst_magnitude([]), "offsets has 0 points"),
    (lambda: worst_magnitude([1e-3, np.inf]), "offsets is inf"),
    (lambda: step_across([0.1, 0.5], [1e-3], 0.3), "points"),
    (lambda: step_across([0.1, 0.5], [1e-3, 2e-3], np.nan), "mid"),
])
def test_bad_input(call, match):
    with pytest.raises(MeasurementError, match=match):
        call()
