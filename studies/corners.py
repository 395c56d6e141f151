"""Model headers, init and runs of plain ngspice decks at the locked corners and the crossings."""

import math
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bolvod import kit  # noqa: E402
from bolvod.kit import pdk_root  # noqa: E402

SOURCES = [ROOT / "signoff" / "lvds_tx.limits.toml", ROOT / "studies" / "crossings.toml"]
RESCAP = {"low": "low", "high": "high", None: "typical"}

# a transient may take three times its stop time over its largest step in time points, and
# the studies took at most 1.13 times (power-up, case fast, at sf_cold_low_3v6)
POINTS_PER_STEP = 3


def corners():
    found = {}
    for path in SOURCES:
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                found[corner["name"]] = corner
    return found


def header(name):
    """The model includes, temperature and supply of one corner, as signoff writes them."""
    table = corners()
    if name not in table:
        raise KeyError(f"no corner {name}; known: {' '.join(sorted(table))}")
    corner = table[name]
    kit = pdk_root() / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise FileNotFoundError(f"no model library at {kit}")
    process = corner["process"]
    res = corner.get("res")
    cap = corner.get("cap")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1"
        " mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res or 'nom'}.spice",
        f".include {kit}/continuous/parameters_cap_{cap or 'nom'}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    # the kit pairs the resistor and capacitor sections, so a corner that sets one alone has no file
    for line in lines:
        if line.startswith(".include") and not pathlib.Path(line.split()[1]).is_file():
            raise FileNotFoundError(f"corner {name} needs {line.split()[1]}, which the kit lacks")
    return "\n".join(lines) + "\n", corner


def spinit(workdir):
    pathlib.Path(workdir, ".spiceinit").write_text(kit.spinit() + kit.NO_TRANSIENT_OP)


def time_points(stop, step):
    """The limit of time points of a transient to stop with steps of at most step."""
    return math.ceil(POINTS_PER_STEP * stop / step)


def run_deck(deck, text, backstop):
    """Writes a deck with the iteration limits, runs it in its folder and returns its output."""
    title, _, body = text.partition("\n")
    deck.write_text(f"{title}\n{kit.ITERATION_LIMITS}{body}")
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=backstop)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {backstop} s on {deck}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    failure = kit.failure(output)
    if result.returncode != 0 or failure:
        reason = failure or f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck}: {reason}, see {log}")
    return result.stdout
