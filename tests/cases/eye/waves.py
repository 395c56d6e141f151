"""Decks of known eye waveforms, in the raw file and log that benches/eye.inc writes."""

import subprocess

from bolvod import kit
from spice import prbs7_bits

BIT = 2.5e-9
LEAD = 2
LATENCY = 1e-9
MEASURED = 127
VDD = 3.3

# the source's clock edge of bit k is at (k - 1/2) BIT, din crosses VDD/2 55 ps after it, and the
# output crosses into bit k LATENCY after it
SWING = 0.32
COMMON = 1.25
RAMP = 200e-12
DIN_START = 5e-12
DIN_EDGE = 100e-12
SINK = 0.9
SUPPLY = 4e-3
# bumps of the common mode and dips of the sink node
FEATURE = 100e-12
SUPPLY_EDGE = 10e-12

VECTORS = ("v(outp)", "v(outn)", "v(din)", "v(xdut.nbot)", "i(vdd)")
POINTS = 200000
BACKSTOP = 120
ERRORS = "0 0 0 0 0 0 0 0"
COMPARED = "1 1 1 1 1 1 1 0"


def span():
    """Start and end of the measured output bits."""
    start = (LEAD - 0.5) * BIT + LATENCY
    return start, start + MEASURED * BIT


STOP = (LEAD + 128) * BIT + LATENCY
SENT = prbs7_bits(LEAD + 130)


def crossing(bit):
    """Time of the nominal output crossing into bit."""
    return (bit - 0.5) * BIT + LATENCY


def pwl(points):
    pairs = [f"{time:.6e} {value:.9e}" for time, value in points]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def differential(levels, offsets):
    """OUTP - OUTN, each bit at its own level, each crossing moved by its offset."""
    level = [(1 if sent else -1) * levels.get(bit, SWING) for bit, sent in enumerate(SENT)]
    points = [(0.0, level[0])]
    for bit in range(1, len(SENT)):
        centre = crossing(bit) + offsets.get(bit, 0.0)
        before, after = level[bit - 1], level[bit]
        if (before > 0) != (after > 0):
            start = centre - RAMP * before / (before - after)
        else:
            if bit in offsets:
                raise ValueError(f"no crossing into bit {bit} to move")
            start = centre - RAMP / 2
        points += [(start, before), (start + RAMP, after)]
    return points


def din(delay):
    points = [(0.0, VDD * SENT[0])]
    for bit in range(1, len(SENT)):
        start = (bit - 0.5) * BIT + delay
        points += [(start, VDD * SENT[bit - 1]), (start + DIN_EDGE, VDD * SENT[bit])]
    return points


def features(base, marks):
    """base with a triangle of FEATURE at the base of each (time, step) of marks."""
    points = [(0.0, base)]
    for time, step in sorted(marks):
        points += [(time - FEATURE / 2, base), (time, base + step), (time + FEATURE / 2, base)]
    return points


def supply(square):
    """SUPPLY, plus a square wave of (amplitude, period) that is high from t = 0."""
    if square is None:
        return [(0.0, SUPPLY)]
    amplitude, period = square
    points = [(0.0, SUPPLY + amplitude)]
    edge = 1
    while edge * period / 2 < STOP:
        before = amplitude if edge % 2 else -amplitude
        time = edge * period / 2
        points += [(time - SUPPLY_EDGE / 2, SUPPLY + before), (time + SUPPLY_EDGE / 2, SUPPLY - before)]
        edge += 1
    return points


def deck(levels=None, offsets=None, common=(), sink=(), square=None, vectors=VECTORS, stop=STOP,
         din_start=DIN_START):
    return "\n".join([
        "eye waveforms of known height and width",
        "vdd vdd 0 3.3",
        f"vdin din 0 {pwl(din(din_start))}",
        f"vdiff diff 0 {pwl(differential(levels or {}, offsets or {}))}",
        f"vcommon common 0 {pwl(features(COMMON, common))}",
        "boutp outp 0 v=v(common)+v(diff)/2",
        "boutn outn 0 v=v(common)-v(diff)/2",
        "xdut vdd 0 probe",
        ".subckt probe vdd vss",
        f"vnbot nbot vss {pwl(features(SINK, [(time, -step) for time, step in sink]))}",
        f"isupply vdd vss {pwl(supply(square))}",
        ".ends",
        ".control",
        "set num_threads=1",
        f"stop after {POINTS}",
        f"tran 10p {stop:.6e} 0 50p",
        f"write eye.raw {' '.join(vectors)}",
        f"echo eye bit {BIT:g} lead {LEAD} latency {LATENCY:g} raw eye.raw",
        f"echo counter e {ERRORS}",
        f"echo counter c {COMPARED}",
        ".endc",
        ".end",
        "",
    ])


def run(folder, **case):
    """Runs the deck of case in folder and returns the path of its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(**case))
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
            timeout=BACKSTOP,
        )
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {BACKSTOP} s in {folder}") from None
    output = result.stdout + result.stderr
    log = folder / "run.log"
    log.write_text(output)
    failure = kit.failure(output) or (result.returncode and f"exit code {result.returncode}")
    if failure:
        raise RuntimeError(f"ngspice failed in {folder} ({failure}):\n{output[-2000:]}")
    return log
