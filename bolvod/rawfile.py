import pathlib

import numpy as np
from spicelib import RawRead

COUNTS = ("No. Variables", "No. Points")


class RawError(RuntimeError):
    pass


def read(path):
    """Plots of an ngspice binary raw file as a list of {vector name: array}."""
    path = pathlib.Path(path)
    raw, size = _headers(path)

    # spicelib reads complex data, a header line without a colon, a name twice and a count
    # that disagrees with the list, and it drops a cut header or stray bytes at the end
    names = [_names(plot, path) for plot in raw.plots]
    end = _end(raw.plots[-1]) if raw.plots else 0
    if end < size:
        raise RawError(f"{path}: a plot without binary data at byte {end}")
    if not raw.plots:
        raise RawError(f"{path} holds no plot")
    if end > size:
        raise RawError(f"{path}: {raw.plots[-1].nPoints} points announced, the file ends after fewer")

    return [_values(plot, listed, path) for plot, listed in zip(raw.plots, names)]


def _headers(path):
    try:
        return RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False), path.stat().st_size
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    except KeyError as error:
        if error.args[0] in COUNTS:
            raise RawError(f"{path}: header without the counts of variables and points") from None
        raise RawError(f"{path}: header without {error.args[0]}") from None
    except Exception as error:
        raise RawError(f"{path}: spicelib cannot read the header: {error}") from None


def _names(plot, path):
    for line in plot.header[: plot.header.index("Variables:")]:
        if ":" not in line:
            raise RawError(f"{path}: garbled header line {line!r}")
    if "complex" in plot.flags:
        raise RawError(f"{path}: complex data, a dc sweep was expected")
    names = plot.get_trace_names()
    if plot.nVariables != len(names):
        raise RawError(f"{path}: {plot.nVariables} variables announced, {len(names)} listed")
    if len({name.lower() for name in names}) != len(names):
        raise RawError(f"{path}: a vector name appears twice")
    return names


def _end(plot):
    # spicelib 1.6.4, pinned in requirements.txt, keeps the data offset of a plot private
    return plot._fpos_data + 8 * plot.nVariables * plot.nPoints


def _values(plot, names, path):
    try:
        plot.read_trace_data(names)
        return {name.lower(): np.array(plot.get_trace(name).data, dtype=np.float64) for name in names}
    except Exception as error:
        raise RawError(f"{path}: spicelib cannot read the data: {error}") from None
