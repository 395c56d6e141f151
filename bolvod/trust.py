import csv
import dataclasses
import fnmatch
import math
import pathlib
import re
import statistics
import sys

from bolvod import kit, netlist, sizes

SIZES = netlist.SIZES
NETLIST = netlist.ADOPTED / "lvds_tx.spice"
PENDING = pathlib.Path("signoff") / "pending"
VALUES = pathlib.Path("build") / "signoff" / "lvds_tx" / "spec" / "values.csv"
WORK = pathlib.Path("build") / "trust"
NODESET = pathlib.Path("benches") / "nodeset.inc"

CORNER = "tt"
TEMPERATURE = 27
VDD = 3.3
VREF = 1.25
LOAD = 100
STATES = (1, 0)

PRINTED = ("id", "gm", "gds", "vdsat")
COMPARED = ("id", "gm", "vdsat")
BOUND = 0.10
COMMON_MODE_BAND = 0.05

SINK = "xms"
SIGMA_ROW = "vod_mc"
SIGMA_BOUND = 1.5
SAMPLES = 40
VALUES_PER_SAMPLE = 2
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_WHERE = re.compile(rf"^{CORNER} sample (\d+)$")

KEY = "bolvod:trust"
STATE_LINE = re.compile(r"^trust din ([01])\s*$")
VALUE_LINE = re.compile(r"^(\S+) = (\S+)\s*$")
DEVICE_VECTOR = re.compile(r"^@m\.xdut\.([^.\s]+)\.m[^\s\[]+\[(\w+)\]$")
OUTPUTS = {"v(outp)": "outp", "v(outn)": "outn"}


class TrustError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Prediction:
    device: str
    state: int
    figures: dict


@dataclasses.dataclass(frozen=True)
class State:
    din: int
    outp: float
    outn: float
    devices: dict

    @property
    def vod(self):
        return self.outp - self.outn

    @property
    def common_mode(self):
        return (self.outp + self.outn) / 2


@dataclasses.dataclass(frozen=True)
class Difference:
    device: str
    state: int
    figure: str
    predicted: float
    simulated: float

    @property
    def relative(self):
        return (self.predicted - self.simulated) / self.simulated

    @property
    def missed(self):
        return beyond(abs(self.relative), BOUND)


@dataclasses.dataclass(frozen=True)
class Sigma:
    sigma_iout: float
    vod: float
    sampled: float
    samples: int

    @property
    def predicted(self):
        return self.sigma_iout * self.vod

    @property
    def ratio(self):
        return self.predicted / self.sampled

    @property
    def missed(self):
        return beyond(self.ratio, SIGMA_BOUND) or beyond(1 / SIGMA_BOUND, self.ratio)


@dataclasses.dataclass(frozen=True)
class Miss:
    key: str
    text: str
    listed_by: str = None


def beyond(value, bound):
    # round away the float error of the division, so that a value exactly at its bound is no miss
    return round(value, 9) > round(bound, 9)


def predictions(table):
    """The tt predictions of every MOS device that the sizing tool sized, keyed by device."""
    found = {}
    for name, size in table.devices.items():
        if size.source != "bolvod" or size.resistor:
            continue
        if not size.predicted:
            raise TrustError(f"{name}: sized by bolvod, but the size table holds no prediction of it")
        if CORNER not in size.predicted:
            tags = ", ".join(size.predicted)
            raise TrustError(
                f"{name}: the prediction is tagged {tags} and not {CORNER}; the trust check runs at "
                f"{CORNER} and compares no prediction of another corner")
        figures = size.predicted[CORNER]
        if not isinstance(figures, dict):
            raise TrustError(f"{name}: the {CORNER} prediction is not a table of figures")
        missing = [figure for figure in COMPARED if figure not in figures]
        if missing:
            raise TrustError(f"{name}: the {CORNER} prediction lacks {', '.join(missing)}")
        state = figures.get("din", 1)
        if state not in STATES:
            raise TrustError(f"{name}: din {state!r} of the {CORNER} prediction is neither 1 nor 0")
        found[name] = Prediction(name, int(state), {figure: float(figures[figure]) for figure in COMPARED})
    return found


def resistors(table):
    return [name for name, size in table.devices.items() if size.source == "bolvod" and size.resistor]


def sigma_iout(table):
    size = table.devices.get(SINK)
    if size is None or "iout" not in size.sigma:
        raise TrustError(f"{SINK}: the size table holds no predicted sigma iout of the sink")
    value = float(size.sigma["iout"])
    if value <= 0:
        raise TrustError(f"{SINK}: the predicted sigma iout {value:g} is not positive")
    return value


def instances(path):
    """Model of every instance of the lvds_tx subcircuit, keyed by instance name."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TrustError(f"cannot read the netlist: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "lvds_tx"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            positional = [word for word in words if "=" not in word]
            found[positional[0].lower()] = positional[-1].lower()
    if not found:
        raise TrustError(f"{path} holds no instance of the subcircuit lvds_tx")
    return found


def models(expected, table, netlist_path):
    """The kit subcircuit of each predicted device, as the netlist instantiates it."""
    placed = instances(netlist_path)
    found = {}
    for name in expected:
        if name.lower() not in placed:
            raise TrustError(f"{name}: sized by bolvod, but {netlist_path} has no such instance")
        model = placed[name.lower()]
        wanted = kit.DEVICES[table.devices[name].model].model.lower()
        if model != wanted:
            raise TrustError(f"{name}: the netlist places {model}, the size table gives {wanted}")
        drawn = sizes_in(netlist_path, name)
        given = table.devices[name].spice().lower().split()
        if drawn != given:
            raise TrustError(f"{name}: the netlist places {' '.join(drawn)}, the size table gives {' '.join(given)}")
        found[name] = model
    return found


def sizes_in(path, name):
    """The model and size words of one instance line of the netlist."""
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.lower().split()
        if words and words[0] == name.lower():
            return words[-4:]
    return []


def vector(name, model, figure):
    return f"@m.xdut.{name.lower()}.m{model}[{figure}]"


def deck(devices, netlist_path, nodeset, library):
    """The operating point of the dc bench at tt in both states of DIN, one kit load for both."""
    lines = [
        "lvds_tx operating point of the trust check",
        f".lib {library} {CORNER}",
        f".temp {TEMPERATURE}",
        f".include {pathlib.Path(netlist_path).resolve()}",
        f".param vdd={VDD} din_level=1",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vref vref 0 {VREF}",
        "vdin din 0 {din_level*vdd}",
        "xdut vdd vss din vref outp outn lvds_tx",
        f"rload outp outn {LOAD}",
        f".include {pathlib.Path(nodeset).resolve()}",
        "",
        ".control",
    ]
    for index, state in enumerate(STATES):
        if index:
            lines += [f"alterparam din_level={state}", "reset"]
        lines += ["op", f"echo trust din {state}", "print v(outp) v(outn)"]
        for name, model in devices.items():
            lines.append("print " + " ".join(vector(name, model, figure) for figure in PRINTED))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TrustError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrustError(f"{what}: {text!r} is not a finite number")
    return value


def parse(output, names):
    """Output voltages and device figures of each DIN state from the printed operating points."""
    names = [name.lower() for name in names]
    found = {}
    state = None
    for line in output.splitlines():
        marker = STATE_LINE.match(line)
        if marker:
            state = int(marker.group(1))
            if state in found:
                raise TrustError(f"the operating point with din {state} is printed twice")
            found[state] = {"outputs": {}, "devices": {}}
            continue
        printed = VALUE_LINE.match(line)
        if state is None or not printed:
            continue
        key, text = printed.group(1).lower(), printed.group(2)
        if key in OUTPUTS:
            values, field, what = found[state]["outputs"], OUTPUTS[key], f"din {state}: {key}"
        else:
            device = DEVICE_VECTOR.match(key)
            if not device or device.group(1) not in names or device.group(2) not in PRINTED:
                continue
            name, field = device.groups()
            values = found[state]["devices"].setdefault(name, {})
            what = f"{name}: {field} with din {state}"
        if field in values:
            raise TrustError(f"{what} is printed twice")
        values[field] = _number(text, what)

    states = {}
    for din in STATES:
        if din not in found:
            raise TrustError(f"the output holds no operating point with din {din}")
        outputs = found[din]["outputs"]
        for key, field in OUTPUTS.items():
            if field not in outputs:
                raise TrustError(f"din {din}: {key} is missing from the operating point")
        devices = found[din]["devices"]
        for name in names:
            for figure in PRINTED:
                if figure not in devices.get(name, {}):
                    raise TrustError(f"{name}: {figure} with din {din} is missing from the operating point")
        states[din] = State(din, outputs["outp"], outputs["outn"], devices)
    return states


def check_loop(states):
    """Refuses operating points whose common-mode loop has not settled or whose outputs have the wrong sign."""
    for din, state in states.items():
        if abs(state.common_mode - VREF) > COMMON_MODE_BAND:
            raise TrustError(
                f"din {din}: the output common mode is {state.common_mode * 1e3:.1f} mV, more than "
                f"{COMMON_MODE_BAND * 1e3:g} mV from {VREF * 1e3:g} mV; the loop did not settle, "
                f"so no figure is compared")
        if not (state.vod > 0 if din else state.vod < 0):
            raise TrustError(
                f"din {din}: VOD is {state.vod * 1e3:+.1f} mV, against the sign of DIN; "
                f"no figure is compared")


def compare(expected, states):
    """Differences of every compared figure, each in the DIN state that its prediction names."""
    differences = []
    for name, prediction in expected.items():
        simulated = states[prediction.state].devices.get(name.lower())
        if simulated is None:
            raise TrustError(f"{name}: missing from the operating point with din {prediction.state}")
        for figure in COMPARED:
            if figure not in simulated:
                raise TrustError(f"{name}: {figure} with din {prediction.state} is missing from the operating point")
            magnitude = abs(simulated[figure])
            if magnitude == 0:
                raise TrustError(f"{name}: the simulated {figure} is zero, so no relative difference exists")
            differences.append(Difference(name, prediction.state, figure, prediction.figures[figure], magnitude))
    return differences


def worst(differences):
    """The difference of largest magnitude of each figure; the first one wins a tie."""
    found = {}
    for difference in differences:
        best = found.get(difference.figure)
        if best is None or abs(difference.relative) > abs(best.relative):
            found[difference.figure] = difference
    return found


def sample_means(path):
    """Mean vod in mV of each tt mismatch sample of the dc bench, in sample order."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrustError(f"cannot read the mismatch samples: {error}") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise TrustError(f"{path}: the header is {header!r}, not {','.join(VALUES_HEADER)}")
    samples = {}
    for number, row in enumerate(reader, start=2):
        if not row or row[0] != SIGMA_ROW:
            continue
        if len(row) != len(VALUES_HEADER):
            raise TrustError(f"{path} line {number}: {len(row)} fields, not {len(VALUES_HEADER)}")
        where = SAMPLE_WHERE.match(row[1])
        if not where:
            continue
        if row[3] != "mV":
            raise TrustError(f"{path} line {number}: the unit is {row[3]!r}, not mV")
        value = _number(row[2], f"{path} line {number}")
        samples.setdefault(int(where.group(1)), []).append(value)
    if len(samples) != SAMPLES:
        raise TrustError(f"{path} holds {len(samples)} {CORNER} samples of {SIGMA_ROW}, not {SAMPLES}")
    for sample, values in samples.items():
        if len(values) != VALUES_PER_SAMPLE:
            raise TrustError(
                f"{path}: {CORNER} sample {sample} holds {len(values)} values of {SIGMA_ROW}, "
                f"not one for each state of DIN")
    return [statistics.fmean(samples[sample]) for sample in sorted(samples)]


def sigma_check(sigma_iout, means):
    """Predicted against sampled sigma of VOD, over the mean VOD of the samples."""
    if len(means) < 2:
        raise TrustError(f"{len(means)} samples give no standard deviation")
    sampled = statistics.stdev(means)
    if sampled == 0:
        raise TrustError("the samples of VOD do not spread at all, so no sigma ratio exists")
    return Sigma(sigma_iout, statistics.fmean(means), sampled, len(means))


def read_pending(path):
    """Key and reason of every row of a pending list."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TrustError(f"cannot read the pending list: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2:
            raise TrustError(f"{path} line {number}: {words[0]} has no reason")
        rows.append((words[0], words[1].strip()))
    return rows


def listed_by(key, pending):
    """The key of the first pending row that matches key, or None."""
    for pattern, _ in pending:
        if fnmatch.fnmatchcase(key, pattern):
            return pattern
    return None


def misses(differences, sigma, pending):
    found = []
    for difference in differences:
        if difference.missed:
            key = f"{KEY}:{difference.device}:{difference.figure}"
            text = f"{difference.relative * 100:+.2f}% with din {difference.state}"
            found.append(Miss(key, text, listed_by(key, pending)))
    if sigma.missed:
        key = f"{KEY}:sigma_iout"
        found.append(Miss(key, f"ratio {sigma.ratio:.3f}", listed_by(key, pending)))
    return found


def report(states, differences, sigma, found, skipped=()):
    """The lines that the trust check prints."""
    lines = [f"operating point at {CORNER}, {TEMPERATURE} C, VDD {VDD:g} V, VREF {VREF:g} V, {LOAD} ohm"]
    for din, state in states.items():
        lines.append(
            f"  din {din}: outp {state.outp:.4f} V, outn {state.outn:.4f} V, "
            f"VOD {state.vod * 1e3:+.2f} mV, common mode {state.common_mode * 1e3:.2f} mV")
    lines += ["", f"{'device':<8} {'din':>3} {'figure':<6} {'predicted':>11} {'simulated':>11} {'difference':>10}"]
    for difference in differences:
        lines.append(
            f"{difference.device:<8} {difference.state:>3} {difference.figure:<6} "
            f"{difference.predicted:>11.4e} {difference.simulated:>11.4e} {difference.relative * 100:>+9.2f}%")
    for name in skipped:
        lines.append(f"{name:<8} a resistor, not compared")

    lines += ["", "worst difference"]
    for figure, difference in worst(differences).items():
        lines.append(f"  {figure:<6} {difference.relative * 100:+.2f}% at {difference.device}")

    lines += [
        "",
        f"sigma of VOD: predicted {sigma.sigma_iout:.4g} of I_OUT times VOD {sigma.vod:.2f} mV = "
        f"{sigma.predicted:.3f} mV, sampled {sigma.sampled:.3f} mV over {sigma.samples} samples, "
        f"ratio {sigma.ratio:.3f}",
        "",
        "misses" if found else "misses: none",
    ]
    for miss in found:
        where = f"listed by {miss.listed_by}" if miss.listed_by else "not listed"
        lines.append(f"  {miss.key}  {miss.text}  {where}")
    return lines


def run(sizes_path, netlist_path, pending_path, values_path, workdir):
    """Runs the trust check, prints its report and returns the exit status."""
    try:
        table = sizes.load(sizes_path)
        expected = predictions(table)
        if not expected:
            raise TrustError(f"{sizes_path} holds no MOS device sized by bolvod, so nothing can be compared")
        pending = read_pending(pending_path)
        sigma = sigma_check(sigma_iout(table), sample_means(values_path))
        devices = models(expected, table, netlist_path)
        if not pathlib.Path(NODESET).is_file():
            raise TrustError(f"no starting guess of the operating point at {NODESET}")
        text = deck(devices, netlist_path, NODESET, kit.library())
        states = parse(kit.run_ngspice(text, workdir), list(devices))
        check_loop(states)
        differences = compare(expected, states)
    except (TrustError, kit.KitError, sizes.SizeError) as error:
        print(f"bolvod trust: {error}", file=sys.stderr)
        return 1

    found = misses(differences, sigma, pending)
    for line in report(states, differences, sigma, found, resistors(table)):
        print(line)
    open_misses = [miss for miss in found if not miss.listed_by]
    if open_misses:
        print(f"\ntrust FAIL: {len(open_misses)} of {len(found)} misses are not in {pending_path}")
        return 1
    print(f"\ntrust OPEN: {len(found)} misses, all in {pending_path}" if found else "\ntrust PASS")
    return 0


def command(arguments):
    return run(arguments.sizes, arguments.netlist, arguments.pending, arguments.values, arguments.work)


def register(commands):
    """Adds the trust command to the subparsers of the bolvod command line."""
    check = commands.add_parser(
        "trust", help="compare the sizing tool's predictions with an ngspice operating point",
        description="Runs the operating point of the dc bench at tt on NETLIST in both states of "
        "DIN and compares ID, gm and VDSsat of every device that bolvod sized in SIZES, and the "
        "predicted sigma of VOD with the mismatch samples in VALUES. A miss fails unless PENDING "
        "lists it.",
    )
    check.add_argument("--sizes", default=str(SIZES), help="size table with the predictions")
    check.add_argument("--netlist", default=str(NETLIST), help="netlist of lvds_tx")
    check.add_argument("--pending", default=str(PENDING), help="open items")
    check.add_argument("--values", default=str(VALUES), help="values.csv of signoff run")
    check.add_argument("--work", default=str(WORK), help="run folder of ngspice")
    check.set_defaults(run=command)
