# Readers for ngspice wrdata files

import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?(?:nan|inf(?:inity)?)", re.IGNORECASE)


class WaveformError(ValueError):
    """A waveform or table that cannot be measured."""


def read_table(path, columns=None, min_points=100):
    """Read x/value column pairs as ngspice wrdata writes them (`x v1 x v2 ...`).

    Returns (x, values) with values shaped (vectors, points). With columns=None the
    count is taken from the first data line. Blank lines are skipped.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    # parse every line
    rows = []
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if columns is None:
            columns = len(fields)
        if len(fields) != columns:
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()!r}")
        rows.append([float(field) for field in fields])
        lines.append(number)
    if not rows:
        raise WaveformError(f"{path}: no data")
    if columns < 2 or columns % 2:
        raise WaveformError(f"{path}: {columns} columns, expected x/value pairs")

    # check values and the x axis
    data = np.array(rows)
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise WaveformError(f"{path}:{lines[bad[0]]}: value not finite")
    if len(data) < min_points:
        raise WaveformError(f"{path}: {len(data)} points, need at least {min_points}")
    x = data[:, 0]
    for column in range(2, columns, 2):
        if not np.array_equal(data[:, column], x):
            raise WaveformError(f"{path}: x column {column + 1} differs from column 1")
    step = np.flatnonzero(np.diff(x) <= 0)
    if step.size:
        raise WaveformError(f"{path}:{lines[step[0] + 1]}: x not strictly increasing")
    return x, data[:, 1::2].T


def read_wrdata(path, columns=2):
    """Read a transient wrdata file. Returns (t, v) for one vector, (t, v1, v2, ...) for more."""
    t, values = read_table(path, columns)
    return (t, *values)


def check_waveform(t, v, min_points=100):
    """Return t and v as float arrays, or raise WaveformError if they cannot be measured."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if len(t) < min_points:
        raise WaveformError(f"{len(t)} points, need at least {min_points}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise WaveformError("waveform not finite")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time not strictly increasing")
    return t, v
