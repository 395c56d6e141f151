import concurrent.futures
import json
import math
import os
import pathlib
import re
import statistics
import time

from bolvod import kit, sizes

FORMAT = "bolvod-pelgrom-1"
FILE_NAME = "pelgrom.json"
WORKDIR = pathlib.Path("build") / "kit" / "pelgrom"
SECTION = "tt_mm"
TEMPERATURE = 27
INSTANCES = 200
SEED = 1
OVERDRIVE = 0.5
VDS = 1.5
CURRENT = 1e-6
# 200 instances leave each sigma some 5 % uncertain, and the resistor's head mismatch bends A_R by some 15 %
RESIDUAL_LIMIT = 0.25
# total width and length in um, drawn in fingers of the device's finger width
MOS_AREAS = ((5.0, 0.5), (10.0, 2.0), (20.0, 6.0), (40.0, 10.0))
# section and length in um of one unit
RESISTOR_AREAS = (("0p35", 4.0), ("0p35", 30.0), ("1p41", 10.0), ("2p85", 5.0), ("2p85", 25.6))
# drawn widths of the sections
SECTION_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
RESISTOR = sizes.RESISTOR
COEFFICIENTS = {
    "nfet_g5v0d10v5": ("a_vt", "a_beta"),
    "pfet_g5v0d10v5": ("a_vt", "a_beta"),
    RESISTOR: ("a_r",),
}
UNITS = {"a_vt": "V um", "a_beta": "um", "a_r": "um"}
SIGMAS = {"a_vt": "sigma_vt", "a_beta": "sigma_beta", "a_r": "sigma_r"}
HEADER_FIELDS = ("library", "section", "temperature", "instances", "seed", "ngspice")


class PelgromError(ValueError):
    pass


def mos_deck(device):
    """INSTANCES copies of every MOS area, each area on its own gate.

    A first op finds the mean VT of each area; the gate is then moved to VT + OVERDRIVE
    and a second op gives the figures, on the same draws.
    """
    part = kit.device(device)
    sign = part.polarity
    lines = [
        f"* mismatch of {part.model}",
        f".lib {kit.library()} {SECTION}",
        f".temp {TEMPERATURE:g}",
        f".option seed={SEED}",
        f"vd d 0 {sign * VDS:g}",
    ]
    index = 0
    for area, (width, length) in enumerate(MOS_AREAS):
        fingers = fingers_of(part, width)
        lines.append(f"vg{area} g{area} 0 {sign * (1.0 + OVERDRIVE):g}")
        for _ in range(INSTANCES):
            lines.append(
                f"x{index} d g{area} 0 0 {part.model} w={sizes.number(width)} l={sizes.number(length)} nf={fingers}")
            index += 1

    lines += [".control", "set numdgt=12", "op"]
    index = 0
    for area in range(len(MOS_AREAS)):
        lines.append(f"let total{area} = 0")
        for _ in range(INSTANCES):
            lines.append(f"let total{area} = total{area} + abs(@m.x{index}.m{part.model}[vth])")
            index += 1
        lines += [
            f"let gate{area} = {sign} * (total{area} / {INSTANCES} + {OVERDRIVE:g})",
            f"alter vg{area} dc = gate{area}",
        ]
    lines.append("op")
    lines += [f"print v(g{area})" for area in range(len(MOS_AREAS))]
    lines += [f"print @m.x{index}.m{part.model}[vth] @m.x{index}.m{part.model}[id] @m.x{index}.m{part.model}[gm]"
              for index in range(INSTANCES * len(MOS_AREAS))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fingers_of(part, width):
    fingers = width / part.finger_width
    if abs(fingers - round(fingers)) > 1e-9 or round(fingers) < 1:
        raise PelgromError(f"{width:g} um is not a whole number of {part.finger_width:g} um fingers")
    return round(fingers)


def resistor_deck():
    """INSTANCES units of every resistor area, each fed 1 uA."""
    lines = [
        "* mismatch of res_high_po",
        f".lib {kit.library()} {SECTION}",
        f".temp {TEMPERATURE:g}",
        f".option seed={SEED}",
    ]
    index = 0
    for section, length in RESISTOR_AREAS:
        for _ in range(INSTANCES):
            lines += [
                f"i{index} 0 n{index} {CURRENT:g}",
                f"x{index} n{index} 0 0 {sizes.RESISTOR_MODEL}{section} l={sizes.number(length)}",
            ]
            index += 1
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"print v(n{index})" for index in range(INSTANCES * len(RESISTOR_AREAS))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_mos(output, workdir):
    count = INSTANCES * len(MOS_AREAS)
    found = {}
    for match in re.finditer(r"^@m\.x(\d+)\.\S+\[(\w+)\] = (\S+)", output, re.M):
        found.setdefault(int(match.group(1)), {})[match.group(2)] = abs(float(match.group(3)))
    if sorted(found) != list(range(count)) or any(len(values) != 3 for values in found.values()):
        raise kit.KitError(f"the op in {workdir} lacks figures of some instances")
    gates = dict(re.findall(r"^v\(g(\d+)\) = (\S+)", output, re.M))
    if sorted(gates) != sorted(str(area) for area in range(len(MOS_AREAS))):
        raise kit.KitError(f"the op in {workdir} lacks gate voltages")
    return [found[index] for index in range(count)], [abs(float(gates[str(area)])) for area in range(len(MOS_AREAS))]


def parse_resistors(output, workdir):
    count = INSTANCES * len(RESISTOR_AREAS)
    found = {int(index): float(value) / CURRENT for index, value in re.findall(r"^v\(n(\d+)\) = (\S+)", output, re.M)}
    if sorted(found) != list(range(count)):
        raise kit.KitError(f"the op in {workdir} lacks node voltages of some units")
    return [found[index] for index in range(count)]


def distinct(values, what):
    """Refuses instances that share a draw, which would read as a mismatch too small."""
    if len(set(values)) < len(values):
        raise PelgromError(f"{len(values) - len(set(values))} of {len(values)} {what} repeat a value; "
                           "the kit no longer draws its mismatch afresh for every instance")


def mos_spread(figures):
    """Sigma of VT in V and of beta as a fraction over the instances of one area.

    The correlation of the beta deviation with the VT shift is kept beside them: near -1 the
    beta spread is the current's extra dependence on VT, not a mismatch of its own.
    """
    vth = [entry["vth"] for entry in figures]
    current = [entry["id"] for entry in figures]
    mean_vth = statistics.fmean(vth)
    mean_current = statistics.fmean(current)
    mean_gm = statistics.fmean(entry["gm"] for entry in figures)
    distinct(vth, "instances' VT")
    shifts = [value - mean_vth for value in vth]
    beta = [(value - mean_current) / mean_current + mean_gm / mean_current * shift
            for value, shift in zip(current, shifts)]
    return {
        "vth": mean_vth,
        "id": mean_current,
        "gm": mean_gm,
        "sigma_vt": statistics.stdev(shifts),
        "sigma_beta": statistics.stdev(beta),
        "correlation": statistics.correlation(shifts, beta),
    }


def fit(areas, sigmas, limit=RESIDUAL_LIMIT):
    """Pelgrom coefficient sqrt(mean of sigma^2 x WL) and the relative rms of sigma x sqrt(WL) about it."""
    if len(areas) < 3 or len(sigmas) != len(areas):
        raise PelgromError(f"a fit needs three or more areas with one sigma each, not {len(areas)}")
    for area, sigma in zip(areas, sigmas):
        if not (math.isfinite(area) and area > 0 and math.isfinite(sigma) and sigma > 0):
            raise PelgromError(f"area {area!r} um2 with sigma {sigma!r} cannot be fitted")
    scaled = [sigma * math.sqrt(area) for area, sigma in zip(areas, sigmas)]
    value = math.sqrt(statistics.fmean(item * item for item in scaled))
    residual = math.sqrt(statistics.fmean((item - value) ** 2 for item in scaled)) / value
    if not residual <= limit:
        raise PelgromError(f"sigma is not Pelgrom-like: residual {residual:.3g} of {value:.4g} is past {limit:g}")
    return {"value": value, "residual": residual}


def measure_mos(device, workdir):
    output = kit.run_ngspice(mos_deck(device), workdir)
    figures, gates = parse_mos(output, workdir)
    areas = []
    for position, (width, length) in enumerate(MOS_AREAS):
        spread = mos_spread(figures[position * INSTANCES:(position + 1) * INSTANCES])
        fingers = fingers_of(kit.device(device), width)
        areas.append({"w": width, "l": length, "nf": fingers, "vgs": gates[position], **spread})
    return areas


def measure_resistors(workdir):
    """Relative sigma of R of each resistor area, against the drawn width and length.

    The kit divides the body's mismatch by the drawn w x l, not by the effective width (w - 0.001 um,
    less below 0.69 um), and adds a head mismatch that falls with sqrt(w) only, so short units spread more.
    """
    output = kit.run_ngspice(resistor_deck(), workdir)
    ohms = parse_resistors(output, workdir)
    areas = []
    for position, (section, length) in enumerate(RESISTOR_AREAS):
        values = ohms[position * INSTANCES:(position + 1) * INSTANCES]
        distinct(values, f"{section} units' R")
        mean = statistics.fmean(values)
        areas.append({
            "section": section, "w": SECTION_WIDTHS[section], "l": length,
            "ohm": mean, "sigma_r": statistics.stdev(values) / mean,
        })
    return areas


def build(out, workdir=None):
    """Runs the mismatch decks of both MOS devices and the resistor and writes OUT/pelgrom.json."""
    begin = time.monotonic()
    out = pathlib.Path(out)
    workdir = pathlib.Path(workdir) if workdir else WORKDIR
    devices = [name for name in COEFFICIENTS if name != RESISTOR]
    jobs = min(len(COEFFICIENTS), len(os.sched_getaffinity(0)))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = {name: pool.submit(measure_mos, name, workdir / name) for name in devices}
        runs[RESISTOR] = pool.submit(measure_resistors, workdir / RESISTOR)
        areas = {name: runs[name].result() for name in COEFFICIENTS}

    coefficients = {}
    for name, wanted in COEFFICIENTS.items():
        size = [entry["w"] * entry["l"] for entry in areas[name]]
        for coefficient in wanted:
            sigmas = [entry[SIGMAS[coefficient]] for entry in areas[name]]
            try:
                coefficients.setdefault(name, {})[coefficient] = fit(size, sigmas)
            except PelgromError as error:
                raise PelgromError(f"{name} {coefficient}: {error}") from None

    document = {
        "format": FORMAT,
        "library": str(kit.library()),
        "section": SECTION,
        "temperature": TEMPERATURE,
        "instances": INSTANCES,
        "seed": SEED,
        "ngspice": kit.ngspice_version(),
        "bias": {"overdrive": OVERDRIVE, "vds": VDS},
        "units": UNITS,
        "areas": areas,
        "coefficients": coefficients,
    }
    out.mkdir(parents=True, exist_ok=True)
    path = out / FILE_NAME
    path.write_text(json.dumps(document, indent=1) + "\n")
    for name, values in coefficients.items():
        for coefficient, result in values.items():
            value, residual = result["value"], result["residual"]
            line = f"{name} {coefficient} = {value:.4g} {UNITS[coefficient]}  residual {residual:.2g}"
            if coefficient == "a_beta":
                correlation = statistics.fmean(entry["correlation"] for entry in areas[name])
                line += f"  correlation with the VT shift {correlation:.2f}"
            print(line)
    print(f"{path}  in {time.monotonic() - begin:.1f} s", flush=True)
    return path


class Mismatch:
    def __init__(self, path, coefficients):
        self.path = path
        self.coefficients = coefficients

    def _area(self, w, l):
        for name, value in (("w", w), ("l", l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
                raise PelgromError(f"{self.path}: {name} {value!r} um is not a positive length")
        return math.sqrt(w * l)

    def _device(self, device):
        if device not in self.coefficients or device == RESISTOR:
            known = ", ".join(name for name in self.coefficients if name != RESISTOR)
            raise PelgromError(f"{self.path}: no MOS device {device!r}; known: {known}")
        return self.coefficients[device]

    def sigma_vt(self, device, w, l):
        """Sigma of VT in V of a device of total width w and length l in um."""
        return self._device(device)["a_vt"] / self._area(w, l)

    def sigma_beta(self, device, w, l):
        """Sigma of beta as a fraction of a device of total width w and length l in um."""
        return self._device(device)["a_beta"] / self._area(w, l)

    def sigma_r(self, w, l):
        """Sigma of R as a fraction of a res_high_po body of drawn width w and length l in um."""
        return self.coefficients[RESISTOR]["a_r"] / self._area(w, l)


def parse_document(path, text):
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise PelgromError(f"{path} is not JSON: {error}") from None
    if not isinstance(document, dict):
        raise PelgromError(f"{path} is not a JSON object")
    if document.get("format") != FORMAT:
        raise PelgromError(f"{path}: format {document.get('format')!r}, expected {FORMAT!r}")
    for field in (*HEADER_FIELDS, "coefficients"):
        if field not in document:
            raise PelgromError(f"{path}: missing {field}")
    table = document["coefficients"]
    if not isinstance(table, dict):
        raise PelgromError(f"{path}: coefficients is not a table")

    coefficients = {}
    for name, wanted in COEFFICIENTS.items():
        if not isinstance(table.get(name), dict):
            raise PelgromError(f"{path}: missing the coefficients of {name}")
        for coefficient in wanted:
            entry = table[name].get(coefficient)
            if not isinstance(entry, dict):
                raise PelgromError(f"{path}: {name} lacks {coefficient}")
            for field in ("value", "residual"):
                value = entry.get(field)
                where = f"{name} {coefficient} {field}"
                if value is None:
                    raise PelgromError(f"{path}: {where} is missing")
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise PelgromError(f"{path}: {where} {value!r} is not a finite number")
                if value < 0:
                    raise PelgromError(f"{path}: {where} {value!r} is negative")
            if entry["residual"] > RESIDUAL_LIMIT:
                raise PelgromError(
                    f"{path}: {name} {coefficient} residual {entry['residual']:.3g} is past {RESIDUAL_LIMIT:g}")
            coefficients.setdefault(name, {})[coefficient] = float(entry["value"])
    return Mismatch(path, coefficients)


def load(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PelgromError(f"cannot read the mismatch table {path}: {error.strerror}") from None
    return parse_document(path, text)


def command(arguments):
    build(arguments.out)
    return 0


def register(commands):
    parser = commands.add_parser(
        "pelgrom", help="fit the Pelgrom mismatch coefficients of the kit's mismatch models",
        description=f"Runs {INSTANCES} instances of each device at several areas at {SECTION} and "
        "writes OUT/pelgrom.json with A_VT and A_beta of both MOS devices and A_R of res_high_po.",
    )
    parser.add_argument("--out", default="build/tables", help="folder of the table")
    parser.set_defaults(run=command)
    return parser
