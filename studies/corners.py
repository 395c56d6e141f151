"""Model headers for plain ngspice runs at the locked corners and the crossings."""

import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bolvod import kit  # noqa: E402
from bolvod.kit import pdk_root  # noqa: E402

SOURCES = [ROOT / "signoff" / "lvds_tx.limits.toml", ROOT / "studies" / "crossings.toml"]
RESCAP = {"low": "low", "high": "high", None: "typical"}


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
    return "\n".join(lines) + "\n", corner


def spinit(workdir):
    pathlib.Path(workdir, ".spiceinit").write_text(kit.spinit())
