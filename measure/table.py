# ------------------------------------------------------------------------------
# table.py   reader for ngspice wrdata tables
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Every line after the header must hold exactly `columns` finite numbers,
    because a cut or garbled table would otherwise give a plausible figure.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    if len(names) != columns:
        raise MeasureError(f"{path}: header has {len(names)} columns, expected {columns}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)

    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale column does not rise")
    return [data[:, index] for index in range(columns)]


def complex_pairs(columns):
    """Scale and complex vectors from (scale, re, im, re, im, ...) columns."""
    if len(columns) % 2 != 1:
        raise MeasureError("expected a scale and pairs of real and imaginary parts")
    scale = columns[0]
    vectors = [columns[k] + 1j * columns[k + 1] for k in range(1, len(columns), 2)]
    return scale, vectors


def read_point(path, names):
    """Named values of a one-row table that wrdata writes after an op.

    ngspice repeats the first vector as the scale column, so the header holds
    one more field than `names`.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: expected a header and one row, found {len(lines)} lines")
    header, fields = lines[0].split(), lines[1].split()
    if len(header) != len(names) + 1 or len(fields) != len(names) + 1:
        raise MeasureError(f"{path}: expected {len(names) + 1} columns")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise MeasureError(f"{path}: not a number: {lines[1].strip()}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: not finite: {lines[1].strip()}")
    return dict(zip(names, values))
