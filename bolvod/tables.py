import dataclasses
import json
import os
import pathlib
import time

import jinja2
import numpy as np

from bolvod import corners, kit, rawfile

FORMAT = "bolvod gm/ID table 1"
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth", "vdsat")
TEMPLATES = pathlib.Path(__file__).resolve().parent / "templates"


class TableError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    def values(self):
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 9)


@dataclasses.dataclass(frozen=True)
class Grid:
    """Sweep of one table; voltages are magnitudes in the device's own sense."""

    lengths: tuple
    vgs: Sweep
    vsb: Sweep
    vds: tuple

    def axes(self):
        return {
            "l": np.array(self.lengths, dtype=float),
            "vsb": self.vsb.values(),
            "vds": np.array(self.vds, dtype=float),
            "vgs": self.vgs.values(),
        }

    def describe(self):
        return {name: [float(value) for value in values] for name, values in self.axes().items()}


# dense where the drain leaves the triode region, since gds changes fastest there
DRAIN = (0.01, 0.025) + tuple(round(0.05 * step, 3) for step in range(1, 21)) + tuple(
    round(1.0 + 0.1 * step, 3) for step in range(1, 27)
)
GRID = Grid(
    lengths=(0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 15.0, 20.0),
    vgs=Sweep(0.0, 3.6, 0.05),
    vsb=Sweep(0.0, 1.6, 0.2),
    vds=DRAIN,
)


def file_name(device, corner):
    return f"{device}-{corners.name(corner)}.npz"


def request(device, corner, grid=GRID, limits=corners.LIMITS):
    """The header that a table of this device and corner must carry."""
    part = kit.device(device)
    point = corners.resolve(corner, limits)
    return {
        "format": FORMAT,
        "device": part.name,
        "model": part.model,
        "library": str(kit.library()),
        "section": point.process,
        "corner": point.name,
        "temp": point.temp,
        "finger_width": part.finger_width,
        "fingers": 1,
        "length_bins": kit.length_bins(part),
        "grid": grid.describe(),
    }


def rescap_note(point):
    # the combined library pairs res and cap sections with tt devices only; MOS models read neither
    if point.res == "nominal" and point.cap == "nominal":
        return "nominal"
    return f"res {point.res} and cap {point.cap} not loaded, the MOS models do not read them"


def render(header, grid, raw):
    part = kit.device(header["device"])
    polarity = part.polarity
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True, lstrip_blocks=True,
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
    )
    signed = lambda value: f"{polarity * value + 0.0:.6g}"
    return environment.get_template("sweep.spice.j2").render(
        model=part.model,
        corner=header["corner"],
        library=header["library"],
        section=header["section"],
        temp=f"{header['temp']:g}",
        width=f"{part.finger_width:g}",
        instances=[{"name": f"xl{index}", "length": f"{length:g}"} for index, length in enumerate(grid.lengths)],
        quantities=QUANTITIES,
        drain=[signed(value) for value in grid.vds],
        gate={"start": signed(grid.vgs.start), "stop": signed(grid.vgs.stop), "step": signed(grid.vgs.step)},
        # an NMOS bulk below its source and a PMOS bulk above it are both reverse biased
        bulk={"start": signed(-grid.vsb.start), "stop": signed(-grid.vsb.stop), "step": signed(-grid.vsb.step)},
        raw=raw,
    )


def _vector(plot, name, raw):
    for key in (name, f"i({name})", f"v({name})"):
        if key in plot:
            return plot[key]
    raise TableError(f"{raw}: no vector {name}")


def assemble(plots, header, grid, raw):
    """Arrays of shape (L, VSB, VDS, VGS) from the plots of one sweep, checked against the grid.

    ngspice gives ID, VTH and VDSAT of both polarities as magnitudes; a table whose
    ID is not positive everywhere is refused rather than read with the wrong sense.
    """
    part = kit.device(header["device"])
    axes = grid.axes()
    shape = (len(axes["l"]), len(axes["vsb"]), len(axes["vds"]), len(axes["vgs"]))
    if len(plots) != shape[2]:
        raise TableError(f"{raw}: {len(plots)} drain steps, the grid has {shape[2]}")
    expected_gate = np.tile(axes["vgs"], shape[1])
    expected_bulk = np.repeat(axes["vsb"], shape[3])
    arrays = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for column, plot in enumerate(plots):
        gate = part.polarity * _vector(plot, "v(g)", raw)
        bulk = -part.polarity * _vector(plot, "v(b)", raw)
        drain = part.polarity * _vector(plot, "v(d)", raw)
        if gate.shape != expected_gate.shape:
            raise TableError(f"{raw}: drain step {column} has {gate.size} points, the grid {expected_gate.size}")
        if (
            np.abs(gate - expected_gate).max() > 1e-6
            or np.abs(bulk - expected_bulk).max() > 1e-6
            or np.abs(drain - axes["vds"][column]).max() > 1e-6
        ):
            raise TableError(f"{raw}: drain step {column} was not swept on the grid")
        for index in range(shape[0]):
            for quantity in QUANTITIES:
                values = _vector(plot, f"@m.xl{index}.m{part.model}[{quantity}]", raw)
                # ngspice gives the gate transcapacitances, which are negative
                if quantity in ("cgs", "cgd"):
                    values = -values
                arrays[quantity][index, :, column, :] = values.reshape(shape[1], shape[3])
    for quantity, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{raw}: {quantity} is not finite everywhere")
    for quantity in ("id", "gm", "gds", "cgg"):
        if not np.all(arrays[quantity] > 0):
            raise TableError(f"{raw}: {quantity} is not positive everywhere")
    return arrays


def build(device, corner, out, grid=GRID, limits=corners.LIMITS, workdir=None):
    """Sweeps one device at one corner and writes its table; a failed run leaves none."""
    out = pathlib.Path(out)
    target = out / file_name(device, corner)
    target.unlink(missing_ok=True)
    header = request(device, corner, grid, limits)
    point = corners.resolve(corner, limits)
    sections = kit.library_sections(header["library"])
    if header["section"] not in sections:
        raise TableError(f"{header['library']} has no section {header['section']}")
    header["rescap"] = rescap_note(point)
    header["ngspice"] = kit.ngspice_version()
    workdir = pathlib.Path(workdir or out / "run" / f"{device}-{corners.name(corner)}")
    workdir.mkdir(parents=True, exist_ok=True)
    raw = workdir / "sweep.raw"
    raw.unlink(missing_ok=True)
    begin = time.monotonic()
    kit.run_ngspice(render(header, grid, raw.name), workdir)
    try:
        arrays = assemble(rawfile.read(raw), header, grid, raw)
    except rawfile.RawError as error:
        raise TableError(str(error)) from None
    finally:
        raw.unlink(missing_ok=True)
    header["seconds"] = round(time.monotonic() - begin, 1)
    partial = target.with_suffix(".part.npz")
    np.savez_compressed(
        partial, header=np.array(json.dumps(header)),
        **{quantity: values.astype(np.float32) for quantity, values in arrays.items()},
    )
    os.replace(partial, target)
    return target, header
