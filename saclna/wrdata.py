"""ngspice wrdata files."""

from pathlib import Path

import numpy as np


class BenchDataError(ValueError):
    """A file that a bench wrote is missing or garbled, or its data do not fit the measurement."""


def read(path, header):
    """Rows of a wrdata file (wr_singlescale, wr_vecnames) whose first line is exactly header.

    Returns a float array with one column for each word of the header.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file (did the deck run its wrdata?)")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchDataError(f"{path}: empty file")

    # header written by wr_vecnames
    found = lines[0].split()
    if found != list(header):
        raise BenchDataError(f"{path}: columns {found}, expected {list(header)}")

    # one row of numbers for each point
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(found):
            raise BenchDataError(f"{path}:{number}: {len(fields)} columns, expected {len(found)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchDataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise BenchDataError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchDataError(f"{path}: values that are not finite")
    return table


def columns(path, scale, names):
    """Real columns by name of a file holding its scale and then names; the scale must not fall."""
    table = read(path, [scale, *names])
    if np.any(np.diff(table[:, 0]) < 0):
        raise BenchDataError(f"{path}: the scale {scale} falls")
    return {name: table[:, column] for column, name in enumerate([scale, *names])}
