"""Figures of the dc bench from the settled levels that benches/dc.sp prints."""

import os
import re
import sys

LINE = re.compile(
    r"^settled din (?P<din>[01]) start (?P<start>[01])"
    r" outp (?P<outp>\S+) outn (?P<outn>\S+) rtop (?P<rtop>\S+) vref (?P<vref>\S+)\s*$"
)
STATES = {"1": "high", "0": "low"}


class BenchError(Exception):
    pass


def read_levels(text):
    levels = {}
    for line in text.splitlines():
        if not line.startswith("settled"):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"unreadable line: {line!r}")
        values = {}
        for key in ("outp", "outn", "rtop", "vref"):
            try:
                values[key] = float(match[key])
            except ValueError:
                raise BenchError(f"{key} is not a number in: {line!r}") from None
        key = (STATES[match["din"]], int(match["start"]))
        if key in levels:
            raise BenchError(f"state {key} printed twice")
        levels[key] = values
    missing = [(s, k) for s in ("high", "low") for k in (0, 1) if (s, k) not in levels]
    if missing:
        raise BenchError(f"no settled levels for {missing}")
    return levels


def figures(levels):
    """Figures in mV, in the order they are printed."""
    rows = []
    vod = {}
    vos = {}
    for state in ("high", "low"):
        for start in (0, 1):
            level = levels[(state, start)]
            vod[(state, start)] = abs(level["outp"] - level["outn"]) * 1e3
            vos[(state, start)] = (level["outp"] + level["outn"]) / 2 * 1e3
            rows.append(("vod", vod[(state, start)]))
            rows.append(("vos", vos[(state, start)]))

    # the deltas are taken from the start at 0 V, the other start is judged by start_spread
    rows.append(("delta_vod", vod[("high", 0)] - vod[("low", 0)]))
    rows.append(("delta_vos", vos[("high", 0)] - vos[("low", 0)]))

    spread = max(
        abs(figure[(state, 0)] - figure[(state, 1)])
        for figure in (vod, vos)
        for state in ("high", "low")
    )
    rows.append(("start_spread", spread))

    errors = [(level["vref"] - level["rtop"]) * 1e3 for level in levels.values()]
    rows.append(("vref_error", max(errors, key=abs)))
    return rows


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
        rows = figures(read_levels(text))
    except (OSError, BenchError) as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
