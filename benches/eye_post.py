"""Figures of the eye benches from the log and the raw file that benches/eye.inc writes."""

import math
import os
import pathlib
import re
import sys

import numpy as np
from spicelib import RawRead

EYE = re.compile(
    r"^eye bit (?P<bit>\S+) lead (?P<lead>\d+) latency (?P<latency>\S+) raw (?P<raw>\S+)\s*$"
)
COUNTER = re.compile(r"^counter (?P<name>[ec])(?P<levels>(?: \S+){8})\s*$")
COUNTERS = {"e": "errors", "c": "compared"}
VECTORS = {
    "outp": "v(outp)",
    "outn": "v(outn)",
    "din": "v(din)",
    "nbot": "v(xdut.nbot)",
    "supply": "i(vdd)",
}

# one PRBS7 period, each bit compared once
BITS = 127
# a counter bit within this many volts of 0 or 1 V reads as that level
LEVEL_TOLERANCE = 0.1
# phase step of the folded eye, in s
GRID = 1e-12
# din must cross VDD/2 within this fraction of a bit after each source clock edge
DIN_DELAY = 0.25


class BenchError(Exception):
    pass


def number(text, name, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number in: {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite in: {line!r}")
    return value


def counter_value(levels, line):
    value = 0
    for place, word in enumerate(levels.split()):
        level = number(word, f"b{place}", line)
        if abs(level - 1) <= LEVEL_TOLERANCE:
            value += 1 << place
        elif abs(level) > LEVEL_TOLERANCE:
            raise BenchError(f"b{place} at {level:g} V is neither 0 nor 1 in: {line!r}")
    return value


def read_log(text):
    """The bench's bit period, lead-in, latency and raw file, and its two counts."""
    run = None
    counts = {}
    for line in text.splitlines():
        if line.startswith("eye"):
            match = EYE.match(line)
            if not match:
                raise BenchError(f"unreadable line: {line!r}")
            if run is not None:
                raise BenchError("eye line printed twice")
            run = {
                "bit": number(match["bit"], "bit", line),
                "lead": int(match["lead"]),
                "latency": number(match["latency"], "latency", line),
                "raw": match["raw"],
            }
            if run["bit"] <= 0:
                raise BenchError(f"bit is not positive in: {line!r}")
            # the deck starts the checker's clock a quarter bit before latency
            if run["latency"] < run["bit"] / 4:
                raise BenchError(f"latency is under a quarter bit, before the checker starts, in: {line!r}")
        elif line.startswith("counter"):
            match = COUNTER.match(line)
            if not match:
                raise BenchError(f"unreadable line: {line!r}")
            name = COUNTERS[match["name"]]
            if name in counts:
                raise BenchError(f"counter {match['name']} printed twice")
            counts[name] = counter_value(match["levels"], line)

    if run is None:
        raise BenchError("no eye line")
    for letter, name in COUNTERS.items():
        if name not in counts:
            raise BenchError(f"no counter {letter} line")
    if counts["compared"] != BITS:
        raise BenchError(f"the checker compared {counts['compared']} bits, not {BITS}")
    if counts["errors"] > BITS:
        raise BenchError(f"the checker counted {counts['errors']} errors in {BITS} bits")
    run["bit_errors"] = counts["errors"]
    return run


# The source sends bit k from its clock edge at (k - 1/2) bit, so din holds it about k bit, and
# OUTP - OUTN crosses into it at (k - 1/2) bit + latency, half a bit before the checker samples it.
def input_span(run):
    start = (run["lead"] - 0.5) * run["bit"]
    return start, start + BITS * run["bit"]


def output_span(run):
    start, end = input_span(run)
    return start + run["latency"], end + run["latency"]


def read_raw(path, run):
    """The vectors of the raw file by short name, with time, checked against the log."""
    if not path.is_file():
        raise BenchError(f"no raw file {path}")
    # spicelib raises errors of several kinds on a damaged file, each of which refuses it
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
        missing = [vector for vector in VECTORS.values() if vector not in names]
        if missing:
            raise BenchError(f"{path} has no {', '.join(missing)}")
        waves = {"time": np.asarray(raw.get_axis(), dtype=float)}
        for key, vector in VECTORS.items():
            waves[key] = np.asarray(raw.get_trace(names[vector]).get_wave(), dtype=float)
    except BenchError:
        raise
    except Exception as error:
        raise BenchError(f"cannot read {path}: {error}") from None

    time = waves["time"]
    if len(time) < 2:
        raise BenchError(f"{path} holds {len(time)} points")
    for key, wave in waves.items():
        if len(wave) != len(time):
            raise BenchError(f"{path} holds {len(wave)} points of {VECTORS[key]}, {len(time)} of time")
        if not np.all(np.isfinite(wave)):
            name = VECTORS.get(key, "time")
            raise BenchError(f"{path} holds a value of {name} that is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0):
        at = time[np.argmax(steps <= 0) + 1]
        raise BenchError(f"time does not increase in {path} at {at:g} s")

    start = input_span(run)[0]
    end = output_span(run)[1]
    if time[0] > start:
        raise BenchError(f"{path} starts at {time[0]:g} s, after the first measured bit")
    if time[-1] < end:
        raise BenchError(
            f"{path} ends at {time[-1] * 1e9:.3f} ns, before the end of the measured bits"
            f" at {end * 1e9:.3f} ns"
        )
    return waves


def load(log_path):
    log_path = pathlib.Path(log_path)
    run = read_log(log_path.read_text())
    return run, read_raw(log_path.parent / run["raw"], run)


def window(time, wave, start, end):
    """The points of wave from start to end, the two ends interpolated."""
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(end, time, wave)]))
    return times, values


def crossings(time, wave, level, start, end):
    """Times from start to end at which wave crosses level, linear between the points."""
    above = wave >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    before, after = wave[index] - level, wave[index + 1] - level
    times = time[index] + (time[index + 1] - time[index]) * before / (before - after)
    return times[(times >= start) & (times <= end)]


def sent_bits(run, waves):
    """The measured bits as din sends them, True for a one."""
    bit = run["bit"]
    time, din = waves["time"], waves["din"]
    threshold = din.max() / 2
    start, end = input_span(run)

    # a deck whose source is clocked otherwise would have din read on its edges
    delays = np.mod(crossings(time, din, threshold, start, end) - start, bit)
    if len(delays) and delays.max() >= DIN_DELAY * bit:
        raise BenchError(
            f"din crosses VDD/2 {delays.max() * 1e12:.0f} ps after a source clock edge,"
            f" {DIN_DELAY:g} bit or more"
        )

    sent = np.interp((run["lead"] + np.arange(BITS)) * bit, time, din) > threshold
    if sent.all() or not sent.any():
        missing = "zero" if sent.all() else "one"
        raise BenchError(f"din sends no {missing} in the measured bits")
    return sent


def fold(run, waves):
    """Phases of the grid, the samples of OUTP - OUTN of each measured bit, and the bits sent."""
    bit = run["bit"]
    sent = sent_bits(run, waves)

    # the grid is counted rather than stepped, so that a period of 1.6667 ns ends below one bit
    phases = np.arange(math.ceil(bit / GRID - 1e-6)) * GRID
    starts = output_span(run)[0] + np.arange(BITS) * bit
    diff = waves["outp"] - waves["outn"]
    samples = np.interp(starts[:, None] + phases, waves["time"], diff)
    return phases, samples, sent


def heights(samples, sent):
    return samples[sent].min(axis=0) - samples[~sent].max(axis=0)


def crossing_phases(run, waves):
    """Phase of every zero crossing of OUTP - OUTN in the measured span, within half a bit of their mean."""
    bit = run["bit"]
    start, end = output_span(run)
    times = crossings(waves["time"], waves["outp"] - waves["outn"], 0.0, start, end)
    if len(times) == 0:
        return times

    # the phases wrap about their circular mean, so that crossings half a bit from the nominal one,
    # where the written latency is off by that much, are not split across the wrap
    phases = np.mod(times - start, bit)
    centre = np.angle(np.mean(np.exp(2j * np.pi * phases / bit))) / (2 * np.pi) * bit
    return np.mod(phases - centre + bit / 2, bit) - bit / 2 + centre


def figures(run, waves):
    """Figures in the units the limits use, in the order they are printed."""
    bit = run["bit"]
    time = waves["time"]

    times, current = window(time, -waves["supply"], *input_span(run))
    idd = np.trapezoid(current, times) / (times[-1] - times[0])

    height = heights(*fold(run, waves)[1:]).max()
    phases = crossing_phases(run, waves)
    if height <= 0 or len(phases) == 0:
        width = 0.0
    else:
        width = bit - (phases.max() - phases.min())

    start, end = output_span(run)
    common = window(time, (waves["outp"] + waves["outn"]) / 2, start, end)[1]
    sink = window(time, waves["nbot"], start, end)[1]

    return [
        ("idd", f"{idd * 1e3:.4f}"),
        ("eye_height", f"{height * 1e3:.2f}"),
        ("eye_width", f"{width * 1e12:.1f}"),
        ("bit_errors", f"{run['bit_errors']}"),
        ("vos_pp", f"{np.ptp(common) * 1e3:.2f}"),
        ("sink_vds_min", f"{sink.min() * 1e3:.2f}"),
    ]


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        rows = figures(*load(path))
    except (OSError, BenchError) as error:
        print(f"eye_post: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
