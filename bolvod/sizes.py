import dataclasses
import json
import math
import pathlib

from bolvod import kit

FILE_NAME = "sizes.json"
GRID = 0.005
SOURCES = ("hand", "bolvod")
RESISTOR = "res_high_po"
RESISTOR_MODEL = "sky130_fd_pr__res_high_po_"
# the widths that the kit's res_high_po models exist in
RESISTOR_SECTIONS = ("0p35", "0p69", "1p41", "2p85", "5p73")
# lmin of the kit's res_high_po generators in Magic, and the shortest bin of the 5 V models
RESISTOR_MIN_LENGTH = 0.5
MOS_MIN_LENGTH = 0.5

TOP_FIELDS = {"about", "cell", "devices"}
MOS_FIELDS = {"model", "finger_width", "l", "nf", "source"}
RESISTOR_FIELDS = {"model", "section", "l", "units", "source"}
# written by the sizing tool beside its sizes
TOOL_FIELDS = {"predicted", "sigma"}


class SizeError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    name: str
    model: str
    l: float
    count: int
    source: str
    finger_width: float = 0.0
    section: str = ""
    predicted: dict = dataclasses.field(default_factory=dict)
    sigma: dict = dataclasses.field(default_factory=dict)

    @property
    def resistor(self):
        return self.model == RESISTOR

    @property
    def polarity(self):
        return 0 if self.resistor else kit.DEVICES[self.model].polarity

    @property
    def width(self):
        return self.finger_width * self.count

    def spice(self):
        """The model and parameters of one instance line."""
        if self.resistor:
            return f"{RESISTOR_MODEL}{self.section} l={number(self.l)}"
        model = kit.DEVICES[self.model].model
        return f"{model} w={number(self.width)} l={number(self.l)} nf={self.count}"


@dataclasses.dataclass(frozen=True)
class Table:
    cell: str
    about: str
    devices: dict


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _real(name, field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizeError(f"{name}: {field} {value!r} is not a number")
    if not math.isfinite(value):
        raise SizeError(f"{name}: {field} {value!r} is not a finite number")
    return float(value)


def _whole(name, field, value, what):
    value = _real(name, field, value)
    if not value.is_integer():
        raise SizeError(f"{name}: {field} {number(value)} is not a whole number of {what}")
    if value < 1:
        raise SizeError(f"{name}: {field} {number(value)} is fewer than one {what[:-1]}")
    return int(value)


def _on_grid(name, field, value):
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise SizeError(f"{name}: {field} {value:g} um is off the {GRID * 1000:g} nm grid")


def _figures(name, field, value):
    if not isinstance(value, dict):
        raise SizeError(f"{name}: {field} is not a table")
    for key, entry in value.items():
        if isinstance(entry, dict):
            for figure, number_ in entry.items():
                _real(name, f"{field}.{key}.{figure}", number_)
        else:
            _real(name, f"{field}.{key}", entry)
    return value


def device(name, entry):
    """One entry of the size table, checked against the kit and the layout's rules."""
    if not isinstance(entry, dict):
        raise SizeError(f"{name}: the entry is not a table")
    model = entry.get("model")
    if model == RESISTOR:
        fields = RESISTOR_FIELDS
    elif model in kit.DEVICES:
        fields = MOS_FIELDS
    else:
        known = ", ".join([*kit.DEVICES, RESISTOR])
        raise SizeError(f"{name}: unknown device {model!r}; the size table knows {known}")
    missing = sorted(fields - entry.keys())
    if missing:
        raise SizeError(f"{name}: missing {', '.join(missing)}")
    unknown = sorted(entry.keys() - fields - TOOL_FIELDS)
    if unknown:
        raise SizeError(f"{name}: unknown field {', '.join(unknown)}")
    if entry["source"] not in SOURCES:
        raise SizeError(f"{name}: source {entry['source']!r} is none of {', '.join(SOURCES)}")

    length = _real(name, "l", entry["l"])
    _on_grid(name, "l", length)
    extra = {
        "predicted": _figures(name, "predicted", entry.get("predicted", {})),
        "sigma": _figures(name, "sigma", entry.get("sigma", {})),
    }
    if model == RESISTOR:
        if entry["section"] not in RESISTOR_SECTIONS:
            raise SizeError(
                f"{name}: section {entry['section']!r} is none of {', '.join(RESISTOR_SECTIONS)}")
        if length < RESISTOR_MIN_LENGTH:
            raise SizeError(f"{name}: l {number(length)} um is shorter than {RESISTOR_MIN_LENGTH} um")
        units = _whole(name, "units", entry["units"], "units")
        return Size(name, model, length, units, entry["source"], section=entry["section"], **extra)

    part = kit.DEVICES[model]
    finger_width = _real(name, "finger_width", entry["finger_width"])
    if abs(finger_width - part.finger_width) > 1e-9:
        raise SizeError(
            f"{name}: finger width {number(finger_width)} um, but every {model} finger is "
            f"{number(part.finger_width)} um")
    if length < MOS_MIN_LENGTH:
        raise SizeError(f"{name}: l {number(length)} um is shorter than {MOS_MIN_LENGTH} um")
    fingers = _whole(name, "nf", entry["nf"], "fingers")
    return Size(name, model, length, fingers, entry["source"], finger_width=finger_width, **extra)


def parse(text, origin="size table"):
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizeError(f"{origin} is not JSON: {error}") from None
    if not isinstance(document, dict):
        raise SizeError(f"{origin} is not a JSON object")
    missing = sorted(TOP_FIELDS - document.keys())
    if missing:
        raise SizeError(f"{origin}: missing {', '.join(missing)}")
    unknown = sorted(document.keys() - TOP_FIELDS)
    if unknown:
        raise SizeError(f"{origin}: unknown field {', '.join(unknown)}")
    if not isinstance(document["devices"], dict) or not document["devices"]:
        raise SizeError(f"{origin} holds no devices")
    devices = {name: device(name, entry) for name, entry in document["devices"].items()}
    return Table(str(document["cell"]), str(document["about"]), devices)


def load(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"cannot read the size table: {error}") from None
    return parse(text, str(path))


def _plain(value):
    return int(value) if float(value).is_integer() else value


def entry(size):
    if size.resistor:
        fields = {"model": size.model, "section": size.section, "l": _plain(size.l), "units": size.count}
    else:
        fields = {"model": size.model, "finger_width": _plain(size.finger_width), "l": _plain(size.l),
                  "nf": size.count}
    fields["source"] = size.source
    if size.predicted:
        fields["predicted"] = size.predicted
    if size.sigma:
        fields["sigma"] = size.sigma
    return fields


def dumps(table):
    """The size table as text, one device a line, so that a change shows as one line of a diff."""
    lines = [
        "{" + f'"about": {json.dumps(table.about)},',
        f' "cell": {json.dumps(table.cell)},',
        ' "devices": {',
    ]
    names = list(table.devices)
    for index, name in enumerate(names):
        comma = "," if index < len(names) - 1 else ""
        lines.append(f"  {json.dumps(name)}: {json.dumps(entry(table.devices[name]))}{comma}")
    lines.append(" }")
    lines.append("}")
    return "\n".join(lines) + "\n"
