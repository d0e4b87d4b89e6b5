import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

from bench_io import printed, read_vectors  # noqa: E402
from loop_post import level_lines  # noqa: E402
from anglerail.errors import MeasurementError  # noqa: E402


def test_read_vectors_splits_pairs():
    t, (first, second) = read_vectors(CASES / "startup_pairs.dat", 2)
    np.testing.assert_allclose(t, [0, 1e-6, 2e-6])
    np.testing.assert_allclose(first, [1.0, 1.1, 1.2])
    np.testing.assert_allclose(second, [2.0, 2.1, 2.2])


def test_read_vectors_rejects_unshared_scale():
    with pytest.raises(MeasurementError, match="shared scale"):
        read_vectors(CASES / "startup_pairs_skewed.dat", 2)


def test_read_vectors_rejects_wrong_count():
    with pytest.raises(MeasurementError, match="columns"):
        read_vectors(CASES / "startup_pairs.dat", 3)


def test_read_vectors_missing_file():
    with pytest.raises(MeasurementError, match="no such file"):
        read_vectors(CASES / "absent.dat", 2)


def test_level_lines_reads_levels():
    rows = level_lines("noise\nlevel 3 0.25 0.2499 1e-9 7.9e-06 3.1e-06\n")
    assert rows == [[3, 0.25, 0.2499, 1e-9, 7.9e-06, 3.1e-06]]


@pytest.mark.parametrize("case", ["loop_log_garbled.log", "loop_log_short.log"])
def test_level_lines_rejects_garbled_logs(case):
    with pytest.raises(MeasurementError, match="level line"):
        level_lines((CASES / case).read_text())


def test_level_lines_rejects_empty_log():
    with pytest.raises(MeasurementError, match="no level lines"):
        level_lines("Doing analysis\n")


def test_printed_finds_a_figure():
    assert printed("x\nsteps = 61\n", "steps") == 61


def test_printed_missing_or_garbled():
    with pytest.raises(MeasurementError, match="does not print"):
        printed("x = 1\n", "steps")
    with pytest.raises(MeasurementError, match="steps"):
        printed("steps = many\n", "steps")


def test_printed_rejects_nan():
    with pytest.raises(MeasurementError, match="nan"):
        printed("steps = nan\n", "steps")
