"""Loop gain of the common-mode loop, recovered from the responses that benches/cmfb.sp writes.

Seen from the outputs, the loop is an admittance K/s in parallel with the open-loop
common-mode output admittance Y, so a common-mode current step meets Z = 1/(Y + K/s).
Z is the ratio of the Fourier transforms of the recorded response and drive. Below
crossover K/s dominates, so -w Im(1/Z) = K - w Im(Y) is flat at K. It falls at low
frequency, where the amplifier's own pole turns the integrator into K/(s + p), and at high
frequency, where the output capacitance takes over. K is the top of that plateau, which
must stay within K_SPREAD of it over at least K_WIDTH in frequency, so the band follows
the loop and a slow corner is read as well as a fast one. Then Y = 1/Z - K/s and the loop
gain is L = K/(sY) = KZ/(s - KZ). The unity-gain frequency and the phase margin are read
from L as from a loop-broken AC analysis. The output pole is the conductance over the
capacitance of the outputs at crossover, so ugf_ratio is the ratio of the imaginary to
the real part of Y there.

The zero of xrz and xcc gives the loop admittance a proportional part, which this reading
counts in Y. On the schematic of commit 8021376 the loop broken at the amplifier crosses
over 1.8 to 2.7 times higher than L at the locked corners, with a margin 0.3 to 2.1
degrees above, for the same closed-loop impedance.
studies/loop_ac.py passes the impedance of its AC analysis to impedance_figures to give
the figures this bench should read.

The ratio of successive extrema of the response is not used. The drain capacitance of the
sink and the current sources puts a pole-zero pair below 1 MHz into Y, whose phase lag at
crossover hardly shows in the ringing, so that ratio read the margin 5 to 6 degrees high.
Nothing is read from extrema, so an over-damped loop needs no special case.
"""

import cmath
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from wrdata import ColumnError, read_columns  # noqa: E402

LINE = re.compile(r"^response din (?P<din>[01]) file (?P<file>\S+)\s*$")
STATES = {"1": "high", "0": "low"}
COLUMNS = ["time", "cm", "drive"]

# K is read on the plateau between the amplifier's own pole and the output pole
K_SPREAD = 0.01
K_WIDTH = math.sqrt(10)
FREQUENCIES = [1e3 * 10 ** (step / 50) for step in range(251)]


class BenchError(Exception):
    pass


def read_files(text, folder):
    files = {}
    for line in text.splitlines():
        if not line.startswith("response"):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"unreadable line: {line!r}")
        state = STATES[match["din"]]
        if state in files:
            raise BenchError(f"state {state} printed twice")
        files[state] = folder / match["file"]
    missing = [state for state in ("high", "low") if state not in files]
    if missing:
        raise BenchError(f"no response for din {' '.join(missing)}")
    return files


def read_response(path):
    try:
        return read_columns(path, COLUMNS, 100)
    except ColumnError as error:
        raise BenchError(str(error)) from None


def check_response(times, levels, drives):
    """Refuses a response that has no step, no peak or has not settled."""
    amplitude = drives[-1] - drives[0]
    if amplitude <= 0:
        raise BenchError("the drive does not step up")
    start = next(i for i, drive in enumerate(drives) if drive - drives[0] > amplitude / 2)

    tail = [level for time, level in zip(times, levels) if time >= 0.9 * times[-1]]
    final = sum(tail) / len(tail)
    spread = max(tail) - min(tail)
    offset = abs(final - levels[0])
    peak = max(levels[start:]) - final
    if peak <= offset:
        raise BenchError(f"no peak: rises {peak * 1e3:.4f} mV above a final offset of "
                         f"{offset * 1e3:.4f} mV")
    if spread > 0.01 * peak:
        raise BenchError(f"not settled: moves {spread * 1e3:.4f} mV in the last tenth")


def transform(times, values):
    """Fourier transform of the derivative, one phasor per frequency."""
    steps = [(0.5 * (times[i] + times[i + 1]), values[i + 1] - values[i])
             for i in range(len(times) - 1) if values[i + 1] != values[i]]
    result = []
    for frequency in FREQUENCIES:
        omega = 2 * math.pi * frequency
        result.append(sum(step * cmath.exp(-1j * omega * time) for time, step in steps))
    return result


def unwrapped(values):
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def plateau(frequencies, estimates):
    """K, the highest estimate, and the band around it in which no estimate is K_SPREAD below.

    The band's edges are interpolated on log frequency, and an edge that reaches the end of
    the frequencies is taken there.
    """
    top = max(range(len(estimates)), key=lambda index: estimates[index])
    gain = estimates[top]
    if gain <= 0:
        raise BenchError("the loop does not oppose the step")
    floor = (1 - K_SPREAD) * gain
    low = high = top
    while low > 0 and estimates[low - 1] >= floor:
        low -= 1
    while high < len(estimates) - 1 and estimates[high + 1] >= floor:
        high += 1
    if high == len(estimates) - 1:
        raise BenchError("the loop admittance stays an integrator up to the last frequency")

    def edge(inside, outside):
        if outside < 0:
            return frequencies[inside]
        fraction = (estimates[inside] - floor) / (estimates[inside] - estimates[outside])
        return frequencies[inside] * (frequencies[outside] / frequencies[inside]) ** fraction

    band = (edge(low, low - 1), edge(high, high + 1))
    width = band[1] / band[0]
    if width < K_WIDTH:
        raise BenchError(f"the loop admittance is an integrator within {K_SPREAD:.0%} over a "
                         f"factor of {width:.2f} only, from {band[0] / 1e3:.1f} to "
                         f"{band[1] / 1e3:.1f} kHz")
    return gain, band


def reading(frequencies, impedance):
    """Unity-gain frequency (Hz), phase margin (degrees), its ratio to the output pole and the
    width of the K plateau, from the closed-loop common-mode impedance at rising frequencies."""
    omegas = [2 * math.pi * frequency for frequency in frequencies]

    estimates = [-omega * (1 / z).imag for omega, z in zip(omegas, impedance)]
    gain, band = plateau(frequencies, estimates)

    loop = [gain * z / (1j * omega - gain * z) for omega, z in zip(omegas, impedance)]
    magnitudes = [abs(value) for value in loop]
    phases = unwrapped(loop)
    crossing = next((i for i in range(1, len(loop))
                     if frequencies[i - 1] > band[1] and magnitudes[i - 1] >= 1 > magnitudes[i]),
                    None)
    if crossing is None:
        raise BenchError("the loop gain does not fall through 1")
    fraction = math.log(magnitudes[crossing - 1]) / math.log(
        magnitudes[crossing - 1] / magnitudes[crossing])
    ugf = frequencies[crossing - 1] * (frequencies[crossing] / frequencies[crossing - 1]) ** fraction
    margin = 180 + phases[crossing - 1] + fraction * (phases[crossing] - phases[crossing - 1])

    # Y is interpolated to the crossing on log frequency like the phase
    admittance = [1 / z - gain / (1j * omega) for omega, z in zip(omegas, impedance)]
    before, after = admittance[crossing - 1], admittance[crossing]
    at_ugf = before + fraction * (after - before)
    if at_ugf.real <= 0 or at_ugf.imag <= 0:
        raise BenchError(f"the output admittance {at_ugf:.3g} S at crossover is not an RC")
    return {"ugf": ugf, "margin": margin, "ratio": at_ugf.imag / at_ugf.real,
            "width": band[1] / band[0]}


def impedance_figures(frequencies, impedance):
    """Unity-gain frequency (Hz), phase margin (degrees) and its ratio to the output pole."""
    figures = reading(frequencies, impedance)
    return figures["ugf"], figures["margin"], figures["ratio"]


def loop_figures(times, levels, drives):
    """The reading of a recorded response to the current step."""
    check_response(times, levels, drives)
    response = transform(times, levels)
    drive = transform(times, drives)
    impedance = [v / i for v, i in zip(response, drive)]
    return reading(FREQUENCIES, impedance)


def figures(files):
    rows = []
    for state in ("high", "low"):
        try:
            figures = loop_figures(*read_response(files[state]))
        except BenchError as error:
            raise BenchError(f"din {state}: {error}") from None
        rows.append(("phase_margin", figures["margin"]))
        rows.append(("ugf_mhz", figures["ugf"] / 1e6))
        rows.append(("ugf_ratio", figures["ratio"]))
        rows.append(("k_width", figures["width"]))
    return rows


def main(argv):
    if len(argv) > 1:
        path = pathlib.Path(argv[1])
    else:
        path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = path.read_text()
        rows = figures(read_files(text, path.parent))
    except (OSError, BenchError) as error:
        print(f"cmfb_post: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
