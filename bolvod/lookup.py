import functools
import json
import math
import pathlib
import zipfile

import numpy as np
from scipy.interpolate import CubicSpline, make_interp_spline
from scipy.optimize import brentq

from bolvod import corners, tables
from bolvod.tables import QUANTITIES, TableError

TABLES = pathlib.Path("build") / "tables"
# interpolated as logarithms, since they span many decades
LOGARITHMIC = ("id", "gm", "gds")
FIGURES = {
    "ID": "drain current of one finger (A)",
    "GM": "transconductance of one finger (S)",
    "GDS": "output conductance of one finger (S)",
    "GMBS": "bulk transconductance of one finger (S)",
    "CGG": "gate capacitance of one finger (F)",
    "CGS": "gate-source capacitance of one finger (F)",
    "CGD": "gate-drain capacitance of one finger (F)",
    "VTH": "threshold voltage (V)",
    "VDSAT": "saturation voltage (V)",
    "ID_W": "drain current per width (A/um)",
    "GM_ID": "transconductance efficiency (1/V)",
    "GM_GDS": "intrinsic gain",
    "FT": "transit frequency gm / (2 pi cgg) (Hz)",
    "CGG_W": "gate capacitance per width (F/um)",
    "VGS": "gate-source voltage (V)",
}


class OutOfGrid(ValueError):
    pass


class TableMismatch(TableError):
    pass


def _same(asked, found):
    if isinstance(asked, dict):
        return isinstance(found, dict) and asked.keys() == found.keys() and all(
            _same(asked[key], found[key]) for key in asked
        )
    if isinstance(asked, list):
        return isinstance(found, list) and len(asked) == len(found) and all(
            _same(a, b) for a, b in zip(asked, found)
        )
    if isinstance(asked, (int, float)) and isinstance(found, (int, float)):
        return math.isclose(asked, found, rel_tol=0, abs_tol=1e-9)
    return asked == found


def _window(axis, value, name):
    low, high = axis[0], axis[-1]
    if not (low - 1e-9 <= value <= high + 1e-9):
        raise OutOfGrid(f"{name} = {value:g} is outside the table, which spans {low:g} to {high:g}")
    index = int(np.searchsorted(axis, value, side="right")) - 1
    index = min(max(index, 0), len(axis) - 2)
    start = min(max(index - 1, 0), max(len(axis) - 4, 0))
    return slice(start, min(start + 4, len(axis)))


def _length_window(lengths, bins, value):
    """Up to four nodes around a length, all inside the model bin that holds it."""
    _window(lengths, value, "L")
    edges = np.array(bins)
    index = min(max(int(np.searchsorted(edges, value, side="right")) - 1, 0), len(edges) - 2)
    inside = np.nonzero((lengths >= edges[index] - 1e-9) & (lengths <= edges[index + 1] + 1e-9))[0]
    if inside.size == 0:
        raise TableError(f"no table length lies in the model bin {edges[index]:g} to {edges[index + 1]:g} um")
    nearest = inside[np.argsort(np.abs(lengths[inside] - value), kind="stable")[:4]]
    return slice(int(nearest.min()), int(nearest.max()) + 1)


def _along(x, values, at, axis=0):
    return make_interp_spline(x, values, k=min(3, len(x) - 1), axis=axis)(at)


class Table:
    """One device at one corner, read from its file and checked against the request."""

    def __init__(self, path, expected):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise TableError(f"no table {self.path}; make tables writes it")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                self.header = json.loads(str(data["header"]))
                arrays = {quantity: np.asarray(data[quantity], dtype=float) for quantity in QUANTITIES}
        except (OSError, ValueError, KeyError, zipfile.BadZipFile, EOFError, json.JSONDecodeError) as error:
            raise TableError(f"cannot read table {self.path}: {error}") from None
        for key, asked in expected.items():
            found = self.header.get(key)
            if not _same(asked, found):
                shown = "another grid" if key == "grid" else repr(found)
                wanted = "the project's grid" if key == "grid" else repr(asked)
                raise TableMismatch(f"table {self.path} has {key} {shown}, not {wanted}")
        grid = self.header["grid"]
        self.axes = {name: np.array(grid[name], dtype=float) for name in ("l", "vsb", "vds", "vgs")}
        shape = tuple(len(self.axes[name]) for name in ("l", "vsb", "vds", "vgs"))
        for quantity, values in arrays.items():
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise TableError(f"table {self.path}: {quantity} does not fill the grid")
        for quantity in LOGARITHMIC:
            if not np.all(arrays[quantity] > 0):
                raise TableError(f"table {self.path}: {quantity} is not positive everywhere")
            arrays[quantity] = np.log(arrays[quantity])
        self._stack = np.stack([arrays[quantity] for quantity in QUANTITIES], axis=-1)
        self._log_length = np.log(self.axes["l"])
        self.finger_width = float(self.header["finger_width"])
        self.device = self.header["device"]
        self.corner = self.header["corner"]

    def __repr__(self):
        return f"Table({self.device}, {self.corner})"

    @functools.lru_cache(maxsize=4096)
    def _splines(self, l, vsb, vds):
        """Cubic splines along VGS of every quantity at one L, VSB and VDS."""
        rows = _length_window(self.axes["l"], self.header["length_bins"], l)
        bulk = _window(self.axes["vsb"], vsb, "VSB")
        drain = _window(self.axes["vds"], vds, "VDS")
        block = self._stack[rows, bulk, drain]
        block = _along(self._log_length[rows], block, math.log(l))
        block = _along(self.axes["vsb"][bulk], block, vsb)
        # ID is about proportional to VDS in deep triode, so VDS is interpolated as a logarithm too
        block = _along(np.log(self.axes["vds"][drain]), block, math.log(vds))
        return CubicSpline(self.axes["vgs"], block, axis=0)

    def _base(self, l, vsb, vds, vgs):
        vgs = np.asarray(vgs, dtype=float)
        low, high = self.axes["vgs"][0], self.axes["vgs"][-1]
        if np.any(vgs < low - 1e-9) or np.any(vgs > high + 1e-9):
            outside = vgs[(vgs < low - 1e-9) | (vgs > high + 1e-9)].flat[0]
            raise OutOfGrid(f"VGS = {outside:g} is outside the table, which spans {low:g} to {high:g}")
        values = self._splines(float(l), float(vsb), float(vds))(vgs)
        found = {}
        for index, quantity in enumerate(QUANTITIES):
            column = values[..., index]
            found[quantity.upper()] = np.exp(column) if quantity in LOGARITHMIC else column
        return found

    def _figure(self, name, base):
        width = self.finger_width
        derived = {
            "ID_W": lambda: base["ID"] / width,
            "GM_ID": lambda: base["GM"] / base["ID"],
            "GM_GDS": lambda: base["GM"] / base["GDS"],
            "FT": lambda: base["GM"] / (2 * math.pi * base["CGG"]),
            "CGG_W": lambda: base["CGG"] / width,
        }
        if name in base:
            return base[name]
        if name in derived:
            return derived[name]()
        raise KeyError(f"unknown figure {name!r}; the lookup knows {', '.join(FIGURES)}")

    def look_up(self, name, l, vds, vsb=0.0, vgs=None, gm_id=None):
        """A figure at one L, VDS and VSB, at a VGS or at the VGS of a gm/ID."""
        if (vgs is None) == (gm_id is None):
            raise ValueError("give either vgs or gm_id")
        if gm_id is not None:
            targets = np.atleast_1d(np.asarray(gm_id, dtype=float))
            vgs = np.array([self.vgs(l, vds, vsb, gm_id=target) for target in targets])
            if np.ndim(gm_id) == 0:
                vgs = vgs[0]
        if name.upper() == "VGS":
            self._base(l, vsb, vds, vgs)
            return float(vgs) if np.ndim(vgs) == 0 else np.asarray(vgs, dtype=float)
        value = self._figure(name.upper(), self._base(l, vsb, vds, vgs))
        return float(value) if np.ndim(value) == 0 else value

    def vgs(self, l, vds, vsb=0.0, gm_id=None, id_w=None):
        """The VGS at which the device has a given gm/ID or a given ID/W."""
        if (gm_id is None) == (id_w is None):
            raise ValueError("give either gm_id or id_w")
        spline = self._splines(float(l), float(vsb), float(vds))
        axis = self.axes["vgs"]
        dense = np.linspace(axis[0], axis[-1], 20 * (len(axis) - 1) + 1)
        log_current = lambda gate: spline(gate)[..., QUANTITIES.index("id")]
        if id_w is not None:
            target = math.log(id_w * self.finger_width)
            function = lambda gate: log_current(gate) - target
            values = function(dense)
            if not np.all(np.diff(values) > 0):
                raise TableError(f"{self}: ID does not rise with VGS at L {l:g}, VDS {vds:g}, VSB {vsb:g}")
            if not values[0] <= 0 <= values[-1]:
                raise OutOfGrid(f"ID/W = {id_w:g} A/um lies outside what {self} reaches at L {l:g}, VDS {vds:g}, VSB {vsb:g}")
            return float(brentq(function, dense[0], dense[-1], xtol=1e-7))
        gm = lambda gate: spline(gate)[..., QUANTITIES.index("gm")]
        if not gm_id > 0:
            raise ValueError(f"gm/ID = {gm_id:g} is not positive")
        function = lambda gate: gm(gate) - log_current(gate) - math.log(gm_id)
        values = function(dense)
        # gm/ID of the 5 V NMOS has a hump in weak inversion, so only the branch on which
        # it falls steadily up to the top of the table is solved
        rising = np.nonzero(np.diff(values) > 0)[0]
        peak = int(rising[-1]) + 1 if rising.size else 0
        branch = values[peak:]
        if branch[0] < 0:
            most = math.exp(branch[0] + math.log(gm_id))
            raise OutOfGrid(f"gm/ID = {gm_id:g} is above {most:.3g}, where gm/ID of {self} starts to fall steadily with VGS at L {l:g}, VDS {vds:g}, VSB {vsb:g}")
        crossing = np.nonzero(branch <= 0)[0]
        if crossing.size == 0:
            least = math.exp(branch[-1] + math.log(gm_id))
            raise OutOfGrid(f"gm/ID = {gm_id:g} is below the least, {least:.3g}, that {self} reaches at L {l:g}, VDS {vds:g}, VSB {vsb:g}")
        end = peak + int(crossing[0])
        if end == peak:
            return float(dense[peak])
        return float(brentq(function, dense[end - 1], dense[end], xtol=1e-7))

    def width(self, drain_current, gm_id, l, vds, vsb=0.0):
        """The width in um that carries a drain current at a gm/ID."""
        return drain_current / self.look_up("ID_W", l, vds, vsb, gm_id=gm_id)


class Library:
    """Tables of the project's devices and corners, read once each on first use."""

    def __init__(self, directory=TABLES, limits=corners.LIMITS, grid=tables.GRID):
        self.directory = pathlib.Path(directory)
        self.limits = limits
        self.grid = grid
        self._loaded = {}

    def table(self, device, corner):
        key = (device, corners.name(corner))
        if key not in self._loaded:
            expected = tables.request(device, corner, self.grid, self.limits)
            self._loaded[key] = Table(self.directory / tables.file_name(device, corner), expected)
        return self._loaded[key]


def load(device, corner, directory=TABLES, limits=corners.LIMITS, grid=tables.GRID):
    return Table(pathlib.Path(directory) / tables.file_name(device, corner), tables.request(device, corner, grid, limits))
