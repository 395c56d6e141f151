"""Columns of the data files that ngspice's wrdata writes with wr_vecnames and wr_singlescale."""

import math


class ColumnError(Exception):
    pass


def read_columns(path, names, fewest):
    """One list for each named column, the first being time, which must not fall."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ColumnError(f"cannot read {path}: {error.strerror}") from None

    # a generated case file may open with comment lines
    while lines and lines[0].startswith("#"):
        lines = lines[1:]
    if not lines or lines[0].split() != names:
        raise ColumnError(f"{path} does not start with the columns {' '.join(names)}")

    columns = [[] for _ in names]
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ColumnError(f"unreadable line in {path}: {line!r}") from None
        if len(values) != len(names):
            raise ColumnError(f"unreadable line in {path}: {line!r}")
        if not all(math.isfinite(value) for value in values):
            raise ColumnError(f"not a number in {path}: {line!r}")
        if columns[0] and values[0] < columns[0][-1]:
            raise ColumnError(f"time runs backwards in {path} at {values[0]:g} s")
        for column, value in zip(columns, values):
            column.append(value)

    if len(columns[0]) < fewest:
        raise ColumnError(f"only {len(columns[0])} points in {path}")
    return columns
