"""Shared reading for the bench post scripts."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bench bias: the tails copy ibias 1:1, the floating source carries 1.5 ibias
IBIAS = 2e-6
TAIL = IBIAS
FLOATING = 1.5 * IBIAS
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from anglerail.errors import MeasurementError  # noqa: E402
from anglerail.offset import offset  # noqa: E402
from anglerail.spiceio import read_wrdata  # noqa: E402


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set; run this through signoff")
    return Path(folder)


def environment_number(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"{name} is {value!r}, not a number") from None


def printed(log, name):
    """A number that the deck echoed as `name = value`."""
    match = re.search(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise MeasurementError(f"run.log does not print {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasurementError(f"run.log prints {name} = {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"run.log prints {name} = {match.group(1)}")
    return value


def read_vectors(path, count):
    """Scale and `count` vectors from a wrdata file of (scale, value) pairs."""
    data = read_wrdata(path, ncols=2 * count)
    scale = data[:, 0]
    for n in range(1, count):
        if (data[:, 2 * n] != scale).any():
            raise MeasurementError(f"{path}: column {2 * n + 1} is not the shared scale")
    return scale, [data[:, 2 * n + 1] for n in range(count)]


def stair_errors(folder, name):
    """Input level and follower error 50 ns before the end of every stair."""
    log = (folder / "run.log").read_text(errors="replace")
    count = int(printed(log, "steps"))
    dwell = printed(log, "dwell_s")
    t, (v_in, v_out) = read_vectors(folder / name, 2)
    if t[-1] < count * dwell * (1 - 1e-6):
        raise MeasurementError(f"record ends at {t[-1]:.6g} s, before the last stair")

    ends = (np.arange(count) + 1) * dwell - 50e-9
    levels = np.interp(ends, t, v_in)
    return levels, offset(np.interp(ends, t, v_out), levels)


def run(main):
    """Run a post's main(), turning a measurement error into a clear exit."""
    try:
        main()
    except MeasurementError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
