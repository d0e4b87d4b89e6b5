"""Readers for ngspice wrdata files and printed figures."""

import re
from pathlib import Path

import numpy as np

from ._checks import increasing
from .errors import MeasurementError

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"^\s*([^\s=]+)\s*=\s*({_NUMBER})(?=[\s,;]|$)")
_NOT_FINITE = re.compile(
    r"^\s*([^\s=]+)\s*=\s*([-+]?(?:nan|inf(?:inity)?))(?=[\s,;]|$)", re.IGNORECASE)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _read_text(path):
    try:
        return path.read_text(encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except OSError as exc:
        raise MeasurementError(f"{path}: cannot read ({exc.strerror})") from None


def read_wrdata(path, ncols=None):
    """Rows of a wrdata file as a 2-D float array, header line skipped."""
    path = Path(path)
    text = _read_text(path)

    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1)]
    lines = [(n, tokens) for n, tokens in lines if tokens]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # vector names from wr_vecnames
    header = None
    first_line, first_tokens = lines[0]
    if not any(_is_number(token) for token in first_tokens):
        header = first_tokens
        lines = lines[1:]

    rows = []
    for n, tokens in lines:
        width = len(rows[0]) if rows else len(header or tokens)
        if len(tokens) != width:
            raise MeasurementError(
                f"{path}: line {n} has {len(tokens)} columns, expected {width}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            word = next(token for token in tokens if not _is_number(token))
            raise MeasurementError(
                f"{path}: line {n}: {word!r} is not a number") from None
        bad = [i for i, value in enumerate(row) if not np.isfinite(value)]
        if bad:
            name = header[bad[0]] if header else f"column {bad[0] + 1}"
            raise MeasurementError(f"{path}: line {n}: {name} is {tokens[bad[0]]}")
        rows.append(row)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)
    if ncols is not None and data.shape[1] != ncols:
        raise MeasurementError(
            f"{path}: {data.shape[1]} columns, expected {ncols}")
    return data


def read_complex_sweep(path):
    """Frequency and complex values from a `frequency re im` AC file."""
    data = read_wrdata(path, ncols=3)
    freq = data[:, 0]
    if (freq <= 0).any():
        i = int(np.flatnonzero(freq <= 0)[0])
        raise MeasurementError(f"{path}: frequency {freq[i]:g} Hz at row {i + 1} is not positive")
    try:
        increasing(freq, "frequency")
    except MeasurementError as exc:
        raise MeasurementError(f"{path}: {exc}") from None
    return freq, data[:, 1] + 1j * data[:, 2]


def read_figures(text):
    """Figures from `name = number` lines of ngspice output, other lines ignored."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            bad = _NOT_FINITE.match(line)
            if bad:
                raise MeasurementError(f"figure {bad.group(1)} is {bad.group(2)}")
            continue
        name, value = match.group(1), float(match.group(2))

        # A bench that prints one name in a loop would otherwise keep only the last value.
        if name in figures and figures[name] != value:
            raise MeasurementError(
                f"figure {name} appears twice with different values "
                f"({figures[name]:g} and {value:g})")
        figures[name] = value
    return figures


_POINT = re.compile(r"^(\S+) = (\S+)$")


def read_point(path, required=()):
    """Every vector of a one-point plot, from ngspice's `print all > file`, by name.

    Names are as ngspice prints them, in lower case. The file must hold nothing but
    `name = value` lines, each name once, and every name in required.
    """
    path = Path(path)
    text = _read_text(path)

    values = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _POINT.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}: line {n} is not 'name = value': {line.strip()!r}")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(
                f"{path}: line {n}: {name} is {match.group(2)!r}, not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}: line {n}: {name} is {match.group(2)}")
        if name in values:
            raise MeasurementError(f"{path}: line {n}: {name} appears twice")
        values[name] = value
    if not values:
        raise MeasurementError(f"{path}: empty file")
    missing = [name for name in required if name.lower() not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return values
