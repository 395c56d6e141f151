import dataclasses
import functools
import os
import pathlib
import re
import subprocess


class KitError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: int
    finger_width: float


# the layout draws every MOS device in fingers of this width, so the tables use it too
DEVICES = {
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", 1, 5.0),
    "pfet_g5v0d10v5": Device("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", -1, 5.0),
}


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise KitError(f"unknown device {name!r}; the tables know {', '.join(DEVICES)}") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return pathlib.Path(root)


def library():
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"no model library at {path}")
    return path.resolve()


def library_sections(path=None):
    text = pathlib.Path(path or library()).read_text()
    return re.findall(r"^\.lib\s+(\S+)\s*$", text, re.M | re.I)


def spinit():
    """The kit's ngspice init.

    Without its hsa compatibility mode ngspice bins a device of several fingers by its
    total width, which picks the wrong model bin for the 5 V devices.
    """
    path = pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise KitError(f"no ngspice init at {path}")
    text = path.read_text()
    if "ngbehavior=hsa" not in text:
        raise KitError(f"{path} does not select the hsa compatibility mode")
    return text


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise KitError("ngspice is not installed") from None
    found = re.search(r"ngspice-(\d+)", result.stdout + result.stderr)
    if not found:
        raise KitError("cannot read the version of ngspice")
    return found.group(1)


# ngspice's own defaults, written out so that every run states its limits
ITERATION_LIMITS = ".options itl1=100 itl2=50 itl4=10\n"

# when gmin and source stepping fail, ngspice 45 falls back on a transient op that no
# iteration or point limit bounds. Its step of 0 switches it off, so such an op fails the run,
# and the three flags keep direct iteration and both steppings on, as by default.
NO_TRANSIENT_OP = "optran 1 1 1 0 1u 0\n"

FAILURE = re.compile(
    r"^\s*(?:Error|Fatal)\b.*|error on line.*|timestep too small|simulation\(s\) aborted",
    re.M | re.I,
)


def failure(output):
    """What in an ngspice output shows that the run did not finish, or None."""
    limit = re.search(r"condition met: stop\s+after (\d+)", output)
    if limit:
        return f"stopped at its limit of {limit[1]} time points"
    found = FAILURE.search(output)
    return found[0].strip() if found else None


def run_ngspice(deck, workdir, timeout=1800):
    """Runs one deck in batch mode in its own folder, with the kit's init, one thread and the limits."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spinit() + "set num_threads=1\n" + NO_TRANSIENT_OP)
    title, _, body = deck.partition("\n")
    (workdir / "deck.sp").write_text(f"{title}\n{ITERATION_LIMITS}{body}")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True,
            timeout=timeout,
        )
    except FileNotFoundError:
        raise KitError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise KitError(f"ngspice ran past {timeout} s in {workdir}") from None
    output = result.stdout + result.stderr
    (workdir / "ngspice.log").write_text(output)
    if result.returncode != 0 or failure(output):
        tail = "\n".join(output.splitlines()[-20:])
        raise KitError(f"ngspice failed in {workdir}:\n{tail}")
    return output


def length_bins(part):
    """Edges in um of the model's length bins at the device's finger width.

    The kit's models are binned in L, and their parameters kink at each edge, so a
    table is interpolated within one bin only.
    """
    return _length_bins(part, library().parent / "continuous" / "models_fet.spice")


@functools.lru_cache(maxsize=8)
def _length_bins(part, models):
    try:
        text = models.read_text()
    except OSError as error:
        raise KitError(f"cannot read the model bins: {error}") from None
    instance = re.search(rf"^M{re.escape(part.model)}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
    if not instance:
        raise KitError(f"{models} has no device line of {part.model}")
    base = instance.group(1)
    edges = set()
    pattern = rf"^\.model\s+{re.escape(base)}\.\d+\s+\w+\s*\n((?:\+.*\n)+)"
    for model in re.finditer(pattern, text, re.M | re.I):
        limits = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([0-9.eE+-]+)", model.group(1)))
        try:
            low, high = float(limits["wmin"]) * 1e6, float(limits["wmax"]) * 1e6
            if low - 1e-6 <= part.finger_width <= high + 1e-6:
                edges.update((round(float(limits["lmin"]) * 1e6, 4), round(float(limits["lmax"]) * 1e6, 4)))
        except KeyError:
            raise KitError(f"{models}: a bin of {base} lacks its limits") from None
    if len(edges) < 2:
        raise KitError(f"{models} has no length bins of {base} at W = {part.finger_width:g} um")
    return sorted(edges)
