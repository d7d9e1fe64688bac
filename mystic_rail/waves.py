# ------------------------------------------------------------------------------
# waves.py    strict reader for ngspice wrdata files
# ------------------------------------------------------------------------------
#
# Benches write with `set wr_singlescale` and `set wr_vecnames`, so a file holds
# one header line, then the scale and each vector (real and imaginary columns
# for a complex one). The default layout, with the scale before every vector,
# is read as well, and its copies of the scale must agree.

import math
from pathlib import Path

import numpy as np

from mystic_rail import ExtractionError

SCALE_NAMES = {"real": "time", "complex": "frequency"}
END_TOLERANCE = 1e-6


def _number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise ExtractionError(f"{path}:{line_number}: cannot parse '{token}'") from None
    if not math.isfinite(value):
        raise ExtractionError(f"{path}:{line_number}: non-finite value '{token}'")
    return value


def read(path, count, kind="real", minimum=2, end=None):
    """Return (scale, [vector, ...]) from a wrdata file of `count` vectors."""
    if kind not in SCALE_NAMES:
        raise ExtractionError(f"unknown vector kind '{kind}'")
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ExtractionError(f"{path}: empty")

    # header and layout
    header = lines[0].split()
    scale_name = SCALE_NAMES[kind]
    width = 2 if kind == "complex" else 1
    single = 1 + count * width
    repeated = count * (1 + width)
    if not header or header[0] != scale_name:
        raise ExtractionError(f"{path}:1: header must start with '{scale_name}' (set wr_vecnames)")
    if len(header) == single:
        scale_columns = [0]
        value_columns = [1 + k * width for k in range(count)]
    elif len(header) == repeated:
        scale_columns = [k * (1 + width) for k in range(count)]
        value_columns = [column + 1 for column in scale_columns]
        if any(header[column] != scale_name for column in scale_columns):
            raise ExtractionError(f"{path}:1: header does not match {count} {kind} vectors")
    else:
        raise ExtractionError(
            f"{path}:1: {len(header)} columns in header, expected {single} for {count} {kind} vectors")
    if kind == "complex":
        for column in value_columns:
            if header[column] != header[column + 1]:
                raise ExtractionError(f"{path}:1: '{header[column]}' is not a complex vector")

    # data rows
    columns = len(header)
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != columns:
            raise ExtractionError(f"{path}:{line_number}: {len(tokens)} columns, expected {columns}")
        rows.append([_number(token, path, line_number) for token in tokens])
    if len(rows) < minimum:
        raise ExtractionError(f"{path}: {len(rows)} points, at least {minimum} needed")
    data = np.array(rows)

    # scale
    scale = data[:, scale_columns[0]]
    for column in scale_columns[1:]:
        mismatch = np.nonzero(data[:, column] != scale)[0]
        if mismatch.size:
            raise ExtractionError(f"{path}:{mismatch[0] + 2}: scale columns disagree")
    step = np.diff(scale)

    # wrdata prints nine significant digits, so time points that ngspice places
    # within a sharp edge can print as one. They are kept in order, because min
    # and max must see them, and only a falling time is an error.
    falling = np.nonzero(step < 0 if kind == "real" else step <= 0)[0]
    if falling.size:
        raise ExtractionError(f"{path}:{falling[0] + 3}: {scale_name} not increasing")
    if end is not None and scale[-1] < end - END_TOLERANCE * abs(end):
        raise ExtractionError(f"{path}: ends at {scale_name} {scale[-1]:g}, before {end:g} (truncated)")

    # vectors
    vectors = []
    for column in value_columns:
        if kind == "complex":
            vectors.append(data[:, column] + 1j * data[:, column + 1])
        else:
            vectors.append(data[:, column].copy())
    return scale, vectors


def sweep(frequency, values, what):
    """Frequency and response as arrays, checked as one increasing sweep."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.size < 2 or frequency.size != values.size:
        raise ExtractionError(f"{what} needs at least two points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ExtractionError("frequencies must be positive and increasing")
    return frequency, values
