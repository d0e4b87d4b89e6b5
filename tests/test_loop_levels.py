import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

from loop_levels import handover_levels, level_ends  # noqa: E402
from anglerail.errors import MeasurementError  # noqa: E402


def test_levels_at_tt():
    # vref_lo and vref_hi as the loop bench reads them at tt on the extraction
    levels = handover_levels(3.3, 0.950, 2.279)
    assert len(levels) == 49
    assert levels[0] == 0.1 and levels[-1] == 3.2
    steps = np.round(np.diff(levels), 6)
    assert set(steps) == {0.05, 0.1}
    fine = levels[1:][steps == 0.05]
    assert fine.min() == 0.65 and fine.max() == 2.6
    for level in (0.65, 1.0, 1.05, 1.45, 1.8, 2.3, 2.35):
        assert level in levels
    for level in (0.55, 1.55, 1.75, 2.65, 3.15):
        assert level not in levels


@pytest.mark.parametrize("vdd, last", [(3.0, 2.9), (3.6, 3.5)])
def test_levels_end_at_the_top(vdd, last):
    levels = handover_levels(vdd, vdd / 2 - 0.6, vdd / 2 + 0.6)
    assert levels[-1] == last
    assert np.all(np.diff(levels) > 0.049)


@pytest.mark.parametrize("vref_lo, vref_hi", [(2.3, 0.9), (0.05, 2.3), (0.9, 3.25)])
def test_levels_refuse_references_out_of_order(vref_lo, vref_hi):
    with pytest.raises(MeasurementError, match="not in order"):
        handover_levels(3.3, vref_lo, vref_hi)


def walk_record(count, dwell=2e-6):
    times = dwell * np.arange(count + 1)
    return np.column_stack([times, 0.1 + 0.05 * np.arange(count + 1), np.full(count + 1, 2.5)])


def test_level_ends_known_rows():
    ends = level_ends(walk_record(3), 3)
    np.testing.assert_allclose(ends[:, 0], [0.15, 0.2, 0.25])
    np.testing.assert_allclose(ends[:, 1], 2.5)


def test_level_ends_refuse_a_short_or_shifted_walk():
    with pytest.raises(MeasurementError, match="3 rows for 3 levels"):
        level_ends(walk_record(3)[:-1], 3)
    shifted = walk_record(3)
    shifted[2, 0] += 0.5e-6
    with pytest.raises(MeasurementError, match="row 2 is at"):
        level_ends(shifted, 3)
