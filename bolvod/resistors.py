import concurrent.futures
import json
import math
import os
import pathlib
import re
import time

from bolvod import kit, sizes

FORMAT = "bolvod-res_high_po-1"
FILE_NAME = "res_high_po.json"
WORKDIR = pathlib.Path("build") / "kit" / "resistors"
LEVELS = ("low", "nominal", "high")
PARAMETER_FILES = {"low": "low", "nominal": "nom", "high": "high"}
TEMPERATURES = (-40, 27, 125)
LENGTHS = (0.5, 2.0, 5.0, 12.0, 30.0, 100.0)
RESIDUAL_LIMIT = 1e-3
CURRENT = 1e-6
FIELDS = ("end", "per_um", "residual")
# every level runs its temperatures in one process; a separate .temp run at this one checks the loop
CHECK_TEMPERATURE = 125
CHECK_LIMIT = 1e-9


class ResistorError(ValueError):
    pass


def model_lines(level):
    """The includes of one resistance level, as the sign-off decks take them from combined/continuous."""
    combined = kit.library().parent
    files = [
        "continuous/parameters_fet_tt.spice",
        f"continuous/parameters_res_{PARAMETER_FILES[level]}.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        "corners/tt.spice",
        "corners/tt/specialized_cells.spice",
        "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise kit.KitError(f"no model file {path}")
        lines.append(f".include {path}")
    return lines


def units():
    return [(section, length) for section in sizes.RESISTOR_SECTIONS for length in LENGTHS]


def deck(level, temperatures, looped=True):
    """Every section at every length, each unit fed 1 uA, one op a temperature.

    Unlooped, the deck holds its one temperature by .temp instead of setting it before the op.
    """
    lines = [f"* lone res_high_po units, {level} resistance", *model_lines(level)]
    if not looped:
        (temperature,) = temperatures
        lines.append(f".temp {temperature:g}")
    for index, (section, length) in enumerate(units()):
        lines += [
            f"i{index} 0 n{index} {CURRENT:g}",
            f"x{index} n{index} 0 0 {sizes.RESISTOR_MODEL}{section} l={sizes.number(length)}",
        ]
    lines += [".control", "set numdgt=12"]
    for temperature in temperatures:
        if looped:
            lines.append(f"option temp={temperature:g}")
        lines += [f"echo temperature {temperature:g}", "op"]
        lines += [f"print v(n{index})" for index in range(len(units()))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output, temperatures, workdir):
    """Ohms of every unit at each temperature, from the printed node voltages."""
    count = len(units())
    found = {}
    blocks = re.split(r"^temperature (\S+)\s*$", output, flags=re.M)
    for label, text in zip(blocks[1::2], blocks[2::2]):
        values = {}
        for match in re.finditer(r"^v\(n(\d+)\) = (\S+)", text, re.M):
            values[int(match.group(1))] = float(match.group(2)) / CURRENT
        if sorted(values) != list(range(count)):
            raise kit.KitError(f"the op at {label} C in {workdir} lacks node voltages")
        found[float(label)] = [values[index] for index in range(count)]
    if sorted(found) != sorted(float(temperature) for temperature in temperatures):
        raise kit.KitError(f"{workdir} holds ops at {sorted(found)} C, not at {list(temperatures)} C")
    return {temperature: found[float(temperature)] for temperature in temperatures}


def measure(level, workdir):
    output = kit.run_ngspice(deck(level, TEMPERATURES), workdir)
    return parse(output, TEMPERATURES, workdir)


def measure_fixed(level, temperature, workdir):
    output = kit.run_ngspice(deck(level, [temperature], looped=False), workdir)
    return parse(output, [temperature], workdir)[temperature]


def fit(lengths, resistances, limit=RESIDUAL_LIMIT):
    """Least-squares end and per_um of R = end + per_um * l, and the largest residual relative to the fit."""
    count = len(lengths)
    if count < 3 or len(resistances) != count:
        raise ResistorError(f"a fit needs three or more lengths with one resistance each, not {count}")
    mean_length = sum(lengths) / count
    mean_resistance = sum(resistances) / count
    spread = sum((length - mean_length) ** 2 for length in lengths)
    per_um = sum((length - mean_length) * (value - mean_resistance)
                 for length, value in zip(lengths, resistances)) / spread
    end = mean_resistance - per_um * mean_length
    residual = max(abs(value - (end + per_um * length)) / (end + per_um * length)
                   for length, value in zip(lengths, resistances))
    if not residual <= limit:
        raise ResistorError(
            f"R is not linear in l: residual {residual:.3g} is past {limit:g} "
            f"(end {end:.6g} ohm, {per_um:.6g} ohm/um)")
    return {"end": end, "per_um": per_um, "residual": residual}


def build(out, workdir=None):
    """Runs the units at every level and temperature and writes OUT/res_high_po.json."""
    begin = time.monotonic()
    out = pathlib.Path(out)
    workdir = pathlib.Path(workdir) if workdir else WORKDIR
    jobs = min(len(LEVELS) + 1, len(os.sched_getaffinity(0)))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = {level: pool.submit(measure, level, workdir / level) for level in LEVELS}
        check = pool.submit(measure_fixed, "nominal", CHECK_TEMPERATURE, workdir / "check")
        ohms = {level: future.result() for level, future in runs.items()}
        separate = check.result()

    looped = ohms["nominal"][CHECK_TEMPERATURE]
    worst = max(abs(a - b) / b for a, b in zip(looped, separate))
    if worst > CHECK_LIMIT:
        raise ResistorError(
            f"the op at {CHECK_TEMPERATURE} C after the temperature loop differs from a separate run "
            f"by {worst:.3g}; see {workdir}")

    for temperature in TEMPERATURES:
        for index, (section, length) in enumerate(units()):
            low, nominal, high = (ohms[level][temperature][index] for level in LEVELS)
            if not 0 < low < nominal < high:
                raise ResistorError(
                    f"{section} l={length:g} at {temperature} C: low {low:.6g}, nominal {nominal:.6g}, "
                    f"high {high:.6g} ohm are not in order")

    points = {}
    for level in LEVELS:
        for temperature in TEMPERATURES:
            values = ohms[level][temperature]
            for position, section in enumerate(sizes.RESISTOR_SECTIONS):
                series = values[position * len(LENGTHS):(position + 1) * len(LENGTHS)]
                try:
                    line = fit(LENGTHS, series)
                except ResistorError as error:
                    raise ResistorError(f"{section} {level} {temperature} C: {error}") from None
                points.setdefault(level, {}).setdefault(_key(temperature), {})[section] = line

    worst = max((line["residual"], level, temperature, section)
                for level, by_temperature in points.items()
                for temperature, by_section in by_temperature.items()
                for section, line in by_section.items())
    document = {
        "format": FORMAT,
        "library": str(kit.library()),
        "ngspice": kit.ngspice_version(),
        "lengths": list(LENGTHS),
        "temperatures": list(TEMPERATURES),
        "levels": list(LEVELS),
        "sections": list(sizes.RESISTOR_SECTIONS),
        "points": points,
    }
    out.mkdir(parents=True, exist_ok=True)
    path = out / FILE_NAME
    path.write_text(json.dumps(document, indent=1) + "\n")
    print(f"{path}  worst residual {worst[0]:.2g} ({worst[3]} {worst[1]} {worst[2]} C)  "
          f"in {time.monotonic() - begin:.1f} s", flush=True)
    return path


class Table:
    def __init__(self, path, lengths, temperatures, points):
        self.path = path
        self.lengths = lengths
        self.temperatures = temperatures
        self.points = points

    def line(self, section, res, temp):
        """The fitted end, per_um and residual of one section at a level and a swept temperature."""
        if res not in LEVELS:
            raise ResistorError(f"{self.path}: no resistance level {res!r}; known: {', '.join(LEVELS)}")
        matches = [value for value in self.temperatures if math.isclose(value, temp, abs_tol=1e-9)]
        if not matches:
            raise ResistorError(
                f"{self.path}: no point at {temp:g} C; the table holds "
                f"{', '.join(f'{value:g}' for value in self.temperatures)} C")
        if section not in sizes.RESISTOR_SECTIONS:
            raise ResistorError(f"{self.path}: no section {section!r}")
        return self.points[res][_key(matches[0])][section]

    def resistance(self, section, length, res, temp):
        """Ohms of one unit of the section at a swept temperature and resistance level."""
        if not self.lengths[0] <= length <= self.lengths[-1]:
            raise ResistorError(
                f"{self.path}: l {length:g} um is outside the swept {self.lengths[0]:g} to {self.lengths[-1]:g} um")
        line = self.line(section, res, temp)
        return line["end"] + line["per_um"] * length


def _key(temperature):
    return f"{temperature:g}"


def _finite(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResistorError(f"{path}: {where} {value!r} is not a finite number")
    return float(value)


def _positive(path, where, value):
    value = _finite(path, where, value)
    if value <= 0:
        raise ResistorError(f"{path}: {where} {value!r} is not positive")
    return value


def parse_document(path, text):
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise ResistorError(f"{path} is not JSON: {error}") from None
    if not isinstance(document, dict):
        raise ResistorError(f"{path} is not a JSON object")
    if document.get("format") != FORMAT:
        raise ResistorError(f"{path}: format {document.get('format')!r}, expected {FORMAT!r}")
    for field in ("library", "ngspice", "lengths", "temperatures", "points"):
        if field not in document:
            raise ResistorError(f"{path}: missing {field}")

    lengths = document["lengths"]
    if not isinstance(lengths, list) or len(lengths) < 3:
        raise ResistorError(f"{path}: lengths is not a list of three or more")
    lengths = sorted(_positive(path, "length", value) for value in lengths)
    temperatures = document["temperatures"]
    if not isinstance(temperatures, list) or not temperatures:
        raise ResistorError(f"{path}: temperatures is not a list")
    temperatures = [_finite(path, "temperature", value) for value in temperatures]

    points = document["points"]
    if not isinstance(points, dict):
        raise ResistorError(f"{path}: points is not a table")
    checked = {}
    for level in LEVELS:
        if not isinstance(points.get(level), dict):
            raise ResistorError(f"{path}: missing the {level} points")
        for temperature in temperatures:
            key = _key(temperature)
            by_section = points[level].get(key)
            if not isinstance(by_section, dict):
                raise ResistorError(f"{path}: missing the {level} point at {key} C")
            for section in sizes.RESISTOR_SECTIONS:
                line = by_section.get(section)
                if not isinstance(line, dict):
                    raise ResistorError(f"{path}: missing section {section} of {level} at {key} C")
                where = f"{level} {key} C {section}"
                for field in FIELDS:
                    if field not in line:
                        raise ResistorError(f"{path}: {where} lacks {field}")
                entry = {
                    "end": _positive(path, f"{where} end", line["end"]),
                    "per_um": _positive(path, f"{where} per_um", line["per_um"]),
                    "residual": _finite(path, f"{where} residual", line["residual"]),
                }
                if entry["residual"] < 0:
                    raise ResistorError(f"{path}: {where} residual {entry['residual']!r} is negative")
                if entry["residual"] > RESIDUAL_LIMIT:
                    raise ResistorError(
                        f"{path}: {where} residual {entry['residual']:.3g} is past {RESIDUAL_LIMIT:g}")
                checked.setdefault(level, {}).setdefault(key, {})[section] = entry
    return Table(path, lengths, temperatures, checked)


def load(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResistorError(f"cannot read the resistor table {path}: {error.strerror}") from None
    return parse_document(path, text)


def command(arguments):
    build(arguments.out)
    return 0


def register(commands):
    parser = commands.add_parser(
        "resistors", help="fit the res_high_po units at every resistance level and temperature",
        description="Runs lone res_high_po units of every section at several lengths and writes "
        "OUT/res_high_po.json with R = end + per_um * l per section, level and temperature.",
    )
    parser.add_argument("--out", default="build/tables", help="folder of the table")
    parser.set_defaults(run=command)
    return parser
