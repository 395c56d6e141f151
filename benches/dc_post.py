"""Figures of the dc bench from the settled levels and the waveforms that benches/dc.sp writes.

A case is settled once VOD and VOS both stay within 1 mV of their settled levels, the means
over the last 200 ns that the deck measures. A case still outside that band within the last
200 ns of its waveform has not settled at all, and the run fails rather than read a time.
"""

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from wrdata import ColumnError, read_columns  # noqa: E402

LINE = re.compile(
    r"^settled din (?P<din>[01]) start (?P<start>[01])"
    r" outp (?P<outp>\S+) outn (?P<outn>\S+) rtop (?P<rtop>\S+) vref (?P<vref>\S+)\s*$"
)
WAVEFORM = re.compile(r"^waveform din (?P<din>[01]) start (?P<start>[01]) file (?P<file>\S+)\s*$")
STATES = {"1": "high", "0": "low"}
CASES = [(state, start) for state in ("high", "low") for start in (0, 1)]
COLUMNS = ["time", "vod", "vos"]

BAND = 1e-3
AVERAGED = 200e-9
FEWEST_POINTS = 10


class BenchError(Exception):
    pass


def case_name(key):
    state, start = key
    return f"din {state} start {'VDD' if start else '0 V'}"


def missing_cases(found):
    return [case_name(key) for key in CASES if key not in found]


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
            if not math.isfinite(values[key]):
                raise BenchError(f"{key} is not a number in: {line!r}")
        key = (STATES[match["din"]], int(match["start"]))
        if key in levels:
            raise BenchError(f"settled levels of {case_name(key)} printed twice")
        levels[key] = values
    missing = missing_cases(levels)
    if missing:
        raise BenchError(f"no settled levels for {', '.join(missing)}")
    return levels


def read_files(text, folder):
    files = {}
    for line in text.splitlines():
        if not line.startswith("waveform"):
            continue
        match = WAVEFORM.match(line)
        if not match:
            raise BenchError(f"unreadable line: {line!r}")
        key = (STATES[match["din"]], int(match["start"]))
        if key in files:
            raise BenchError(f"waveform of {case_name(key)} printed twice")
        path = folder / match["file"]
        if path in files.values():
            raise BenchError(f"waveform file {match['file']} named by two cases")
        files[key] = path
    missing = missing_cases(files)
    if missing:
        raise BenchError(f"no waveform for {', '.join(missing)}")
    return files


def read_waveform(path):
    try:
        times, vods, voss = read_columns(path, COLUMNS, FEWEST_POINTS)
    except ColumnError as error:
        raise BenchError(str(error)) from None
    if times[-1] - times[0] <= AVERAGED:
        raise BenchError(f"{path} is shorter than the averaging interval")
    return times, vods, voss


def last_exit(times, values, final):
    """Time at which values last leave the band round final, or None if they never do."""
    deviations = [value - final for value in values]
    outside = [index for index, deviation in enumerate(deviations) if abs(deviation) > BAND]
    if not outside:
        return None
    index = outside[-1]
    if index == len(times) - 1:
        return times[-1]
    before, after = deviations[index], deviations[index + 1]
    edge = math.copysign(BAND, before)
    fraction = (before - edge) / (before - after)
    return times[index] + fraction * (times[index + 1] - times[index])


def settle_time(times, vods, voss, level):
    """Seconds from the start until VOD and VOS stay within the band of their settled levels."""
    vod = level["outp"] - level["outn"]
    vos = (level["outp"] + level["outn"]) / 2
    exits = [last_exit(times, vods, vod), last_exit(times, voss, vos)]
    settled = max((time for time in exits if time is not None), default=times[0])
    averaged_from = times[-1] - AVERAGED
    if settled > averaged_from:
        raise BenchError(
            f"not settled: still more than {BAND * 1e3:g} mV off at {settled * 1e9:.1f} ns, "
            f"within the last {AVERAGED * 1e9:g} ns of the waveform"
        )
    return settled - times[0]


def polarity_errors(levels):
    errors = 0
    for (state, _), level in levels.items():
        difference = level["outp"] - level["outn"]
        if not (difference > 0 if state == "high" else difference < 0):
            errors += 1
    return errors


def figures(levels, files):
    """Figures in mV, ns and cases, in the order they are printed."""
    rows = []
    vod = {}
    vos = {}
    for key in CASES:
        level = levels[key]
        vod[key] = abs(level["outp"] - level["outn"]) * 1e3
        vos[key] = (level["outp"] + level["outn"]) / 2 * 1e3
        rows.append(("vod", vod[key]))
        rows.append(("vos", vos[key]))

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

    settles = []
    for key in CASES:
        try:
            settles.append(settle_time(*read_waveform(files[key]), levels[key]))
        except BenchError as error:
            raise BenchError(f"{case_name(key)}: {error}") from None
    rows.append(("settle", max(settles) * 1e9))

    rows.append(("polarity_errors", polarity_errors(levels)))
    return rows


def main(argv):
    if len(argv) > 1:
        path = pathlib.Path(argv[1])
    else:
        path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = path.read_text()
        rows = figures(read_levels(text), read_files(text, path.parent))
    except (OSError, BenchError) as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
