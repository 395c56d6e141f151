import pathlib

import numpy as np


class RawError(RuntimeError):
    pass


def read(path):
    """Plots of an ngspice binary raw file as a list of {vector name: array}."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _plot(data, offset, path):
    marker = data.find(b"Binary:\n", offset)
    if marker < 0:
        raise RawError(f"{path}: a plot without binary data at byte {offset}")
    header = data[offset:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: garbled header line {line!r}")
        if key.strip() == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header without the counts of variables and points") from None
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data, a dc sweep was expected")
    if count != len(names):
        raise RawError(f"{path}: {count} variables announced, {len(names)} listed")
    start = marker + len(b"Binary:\n")
    end = start + 8 * count * points
    if end > len(data):
        raise RawError(f"{path}: {points} points announced, the file ends after fewer")
    values = np.frombuffer(data[start:end], dtype="<f8").reshape(points, count)
    if len(set(names)) != len(names):
        raise RawError(f"{path}: a vector name appears twice")
    return {name: values[:, column].copy() for column, name in enumerate(names)}, end
