"""Figures of the edges bench from the settled levels and crossings that benches/edges.sp prints."""

import math
import os
import re
import sys

SETTLED = re.compile(r"^settled bit (?P<bit>\d+) din (?P<din>[01]) diff (?P<diff>\S+)\s*$")
EDGE = re.compile(
    r"^edge bit (?P<bit>\d+) (?P<kind>rise|fall) t20 (?P<t20>\S+) t80 (?P<t80>\S+)\s*$"
)
DIRECTION = {"rise": 1, "fall": -1}
DATA = {"rise": ("0", "1"), "fall": ("1", "0")}
LEVELS = {"1": "high", "0": "low"}

# smallest differential step, in V, that defines the 20 and 80% levels of an edge
MIN_SWING = 0.1
# edges of each kind the deck measures
MIN_EDGES = 2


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


def read_log(text):
    settled = {}
    edges = {}
    for line in text.splitlines():
        if line.startswith("settled"):
            match = SETTLED.match(line)
            if not match:
                raise BenchError(f"unreadable line: {line!r}")
            bit = int(match["bit"])
            if bit in settled:
                raise BenchError(f"bit {bit} settled twice")
            settled[bit] = (match["din"], number(match["diff"], "diff", line))
        elif line.startswith("edge"):
            match = EDGE.match(line)
            if not match:
                raise BenchError(f"unreadable line: {line!r}")
            bit = int(match["bit"])
            if bit in edges:
                raise BenchError(f"edge into bit {bit} printed twice")
            edges[bit] = (match["kind"], match["t20"], match["t80"], line)
    if not settled:
        raise BenchError("no settled levels")

    bits = sorted(settled)
    if bits != list(range(bits[0], bits[-1] + 1)):
        raise BenchError(f"settled levels are not of consecutive bits: {bits}")
    missing = [bit for bit in bits[1:] if bit not in edges]
    if missing:
        raise BenchError(f"no edge into bits {missing}")
    stray = [bit for bit in edges if bit not in bits[1:]]
    if stray:
        raise BenchError(f"no settled levels around the edges into bits {stray}")
    return settled, edges


def edge_time(bit, edge, settled):
    kind, t20_text, t80_text, line = edge
    before_din, before = settled[bit - 1]
    after_din, after = settled[bit]
    if (before_din, after_din) != DATA[kind]:
        raise BenchError(f"{kind} into bit {bit} goes from din {before_din} to {after_din}")

    swing = (after - before) * DIRECTION[kind]
    if swing < MIN_SWING:
        raise BenchError(
            f"{kind} into bit {bit} moves the output {swing * 1e3:.1f} mV,"
            f" under the {MIN_SWING * 1e3:.0f} mV that defines its levels"
        )

    # the swing check comes first, as a stuck output prints no crossings
    t20 = number(t20_text, "t20", line)
    t80 = number(t80_text, "t80", line)
    if t80 <= t20:
        raise BenchError(f"{kind} into bit {bit} reaches 80% before 20%")
    return kind, (t80 - t20) * 1e12


def figures(settled, edges):
    """Edge times in ps and signed differential levels in mV, in the order they are printed."""
    rows = [edge_time(bit, edges[bit], settled) for bit in sorted(edges)]
    counts = {kind: sum(1 for name, _ in rows if name == kind) for kind in DIRECTION}
    if min(counts.values()) < MIN_EDGES:
        found = ", ".join(f"{kind} {count}" for kind, count in counts.items())
        raise BenchError(f"edges found: {found}, at least {MIN_EDGES} of each are needed")
    for bit in sorted(settled):
        din, diff = settled[bit]
        rows.append((LEVELS[din], diff * 1e3))
    return rows


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
        rows = figures(*read_log(text))
    except (OSError, BenchError) as error:
        print(f"edges_post: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
