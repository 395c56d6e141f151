import math
import pathlib
import re

import yaml

from bolvod import corners, kit

SPEC = pathlib.Path("specs") / "lvds_tx.yaml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("low", "nominal", "high")

# the unit of each quantity and the factor from each spelling to it
UNITS = {
    "V": {"V": 1.0, "mV": 1e-3},
    "ohm": {"ohm": 1.0, "kohm": 1e3, "Mohm": 1e6},
    "um": {"um": 1.0, "nm": 1e-3},
    "C": {"C": 1.0},
    "A": {"A": 1.0, "mA": 1e-3, "uA": 1e-6},
    "fraction": {"%": 1e-2},
}
KEYS = {
    "cell": "name",
    "reference.vref": "V",
    "reference.r_ref_width": "um",
    "output.vod": "V",
    "output.load": "ohm",
    "output.sense_resistance": "ohm",
    "headroom.processes": "processes",
    "headroom.vdd": "V",
    "headroom.temp": "C",
    "headroom.res": "level",
    "headroom.output_high": "V",
    "headroom.output_low": "V",
    "headroom.switch_n_drop": "V",
    "headroom.sink_vds": "V",
    "headroom.margin": "V",
    "vod_budget.mirror_mismatch": "fraction",
    "vod_budget.output_conductance": "fraction",
    "vod_budget.common_mode_step": "V",
    "swing_buffer.on_level": "V",
    "swing_buffer.bias_current": "A",
    "switches.on_resistance_n": "ohm",
    "switches.on_resistance_p": "ohm",
    **{f"finger_width.{device}": "um" for device in kit.DEVICES},
}
QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z%]+)\s*$")


class SpecError(ValueError):
    pass


def _flatten(node, prefix, origin):
    flat = {}
    for key, value in node.items():
        if not isinstance(key, str):
            raise SpecError(f"{origin}: key {key!r} is not a name")
        path = f"{prefix}{key}"
        if isinstance(value, dict):
            flat.update(_flatten(value, f"{path}.", origin))
        else:
            flat[path] = value
    return flat


def quantity(key, text, dimension, origin):
    if isinstance(text, bool) or isinstance(text, (int, float)):
        raise SpecError(f"{origin}: {key} = {text!r} has no unit; give it in {', '.join(UNITS[dimension])}")
    if not isinstance(text, str):
        raise SpecError(f"{origin}: {key} = {text!r} is not a number with a unit")
    found = QUANTITY.match(text)
    if not found:
        raise SpecError(f"{origin}: {key} = {text!r} is not a number with a unit")
    number, unit = found.groups()
    if unit not in UNITS[dimension]:
        raise SpecError(f"{origin}: {key} is in {unit}, which is not one of {', '.join(UNITS[dimension])}")
    value = float(number) * UNITS[dimension][unit]
    if not math.isfinite(value):
        raise SpecError(f"{origin}: {key} = {text!r} is not finite")
    return value


def _value(key, raw, kind, origin):
    if kind == "name":
        if not isinstance(raw, str) or not raw:
            raise SpecError(f"{origin}: {key} is not a name")
        return raw
    if kind == "processes":
        if not isinstance(raw, list) or not raw:
            raise SpecError(f"{origin}: {key} is not a list of processes")
        for process in raw:
            if process not in PROCESSES:
                raise SpecError(f"{origin}: {key} names {process!r}, which is none of {', '.join(PROCESSES)}")
        if len(set(raw)) != len(raw):
            raise SpecError(f"{origin}: {key} names a process twice")
        return tuple(raw)
    if kind == "level":
        if raw not in LEVELS:
            raise SpecError(f"{origin}: {key} = {raw!r} is none of {', '.join(LEVELS)}")
        return raw
    return quantity(key, raw, kind, origin)


def parse(text, origin="specification"):
    """The targets of a specification file as a dict of dotted keys, in SI units, um and C."""
    try:
        document = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise SpecError(f"{origin} is not YAML: {error}") from None
    if not isinstance(document, dict):
        raise SpecError(f"{origin} is not a YAML mapping")
    flat = _flatten(document, "", origin)
    unknown = sorted(flat.keys() - KEYS.keys())
    if unknown:
        raise SpecError(f"{origin}: unknown key {', '.join(unknown)}")
    missing = sorted(KEYS.keys() - flat.keys())
    if missing:
        raise SpecError(f"{origin}: missing key {', '.join(missing)}")
    spec = {key: _value(key, flat[key], KEYS[key], origin) for key in KEYS}
    for device, part in kit.DEVICES.items():
        width = spec[f"finger_width.{device}"]
        if abs(width - part.finger_width) > 1e-9:
            raise SpecError(
                f"{origin}: finger_width.{device} is {width:g} um, but the tables and the layout "
                f"draw {part.finger_width:g} um fingers")
    for key, kind in KEYS.items():
        if kind in ("V", "ohm", "um", "fraction", "A") and not spec[key] > 0:
            raise SpecError(f"{origin}: {key} is not positive")
    return spec


def load(path=SPEC):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"cannot read the specification: {error}") from None
    return parse(text, str(path))


def headroom_corners(spec):
    """The headroom corner of the sizing, one corner for each of its processes."""
    return [
        corners.Corner(f"headroom_{process}", process, spec["headroom.vdd"], spec["headroom.temp"],
                       res=spec["headroom.res"])
        for process in spec["headroom.processes"]
    ]
