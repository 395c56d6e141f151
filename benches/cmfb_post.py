"""Loop gain of the common-mode loop, recovered from the responses that benches/cmfb.sp writes.

Seen from the outputs, the loop is an admittance K/s in parallel with the open-loop
common-mode output admittance Y, so a common-mode current step meets Z = 1/(Y + K/s).
Z is the ratio of the Fourier transforms of the recorded response and drive. Well below
crossover K/s dominates and gives K, then Y = 1/Z - K/s and the loop gain is
L = K/(sY) = KZ/(s - KZ). The unity-gain frequency and the phase margin are read from L
as from a loop-broken AC analysis. The output pole is the conductance over the
capacitance of the outputs at crossover, so ugf_ratio is the ratio of the imaginary to
the real part of Y there.

The zero of xrz and xcc gives the loop admittance a proportional part, which this reading
counts in Y. On the schematic of commit 9fef11e the loop broken at the amplifier crosses
over 1.3 to 1.9 times higher than L at the locked corners, with a margin between 5.1
degrees below and 1.5 degrees above, for the same closed-loop impedance.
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

# K is read between the amplifier's dominant pole and the output pole-zero pair
K_BAND = (30e3, 100e3)
K_SPREAD = 0.02
LOWEST_UGF = 1e6
FREQUENCIES = [K_BAND[0] * 10 ** (step / 50) for step in range(177)]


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


def impedance_figures(frequencies, impedance):
    """Unity-gain frequency (Hz), phase margin (degrees) and its ratio to the output pole,
    from the closed-loop common-mode impedance at rising frequencies."""
    omegas = [2 * math.pi * frequency for frequency in frequencies]

    estimates = [-omega * (1 / z).imag for omega, z, frequency
                 in zip(omegas, impedance, frequencies) if K_BAND[0] <= frequency <= K_BAND[1]]
    if not estimates:
        raise BenchError("no frequency in the K band")
    gain = sum(estimates) / len(estimates)
    if gain <= 0:
        raise BenchError("the loop does not oppose the step")
    if (max(estimates) - min(estimates)) / gain > K_SPREAD:
        raise BenchError("the loop admittance is not an integrator below crossover")

    loop = [gain * z / (1j * omega - gain * z) for omega, z in zip(omegas, impedance)]
    magnitudes = [abs(value) for value in loop]
    phases = unwrapped(loop)
    crossing = next((i for i in range(1, len(loop))
                     if frequencies[i - 1] > K_BAND[1] and magnitudes[i - 1] >= 1 > magnitudes[i]),
                    None)
    if crossing is None:
        raise BenchError("the loop gain does not fall through 1")
    fraction = math.log(magnitudes[crossing - 1]) / math.log(
        magnitudes[crossing - 1] / magnitudes[crossing])
    ugf = frequencies[crossing - 1] * (frequencies[crossing] / frequencies[crossing - 1]) ** fraction
    if ugf < LOWEST_UGF:
        raise BenchError(f"unity-gain frequency {ugf / 1e6:.3f} MHz is too close to the K band")
    margin = 180 + phases[crossing - 1] + fraction * (phases[crossing] - phases[crossing - 1])

    # Y is interpolated to the crossing on log frequency like the phase
    admittance = [1 / z - gain / (1j * omega) for omega, z in zip(omegas, impedance)]
    before, after = admittance[crossing - 1], admittance[crossing]
    at_ugf = before + fraction * (after - before)
    if at_ugf.real <= 0 or at_ugf.imag <= 0:
        raise BenchError(f"the output admittance {at_ugf:.3g} S at crossover is not an RC")
    return ugf, margin, at_ugf.imag / at_ugf.real


def loop_figures(times, levels, drives):
    """Unity-gain frequency (Hz), phase margin (degrees) and its ratio to the output pole."""
    check_response(times, levels, drives)
    response = transform(times, levels)
    drive = transform(times, drives)
    impedance = [v / i for v, i in zip(response, drive)]
    return impedance_figures(FREQUENCIES, impedance)


def figures(files):
    rows = []
    for state in ("high", "low"):
        try:
            ugf, margin, ratio = loop_figures(*read_response(files[state]))
        except BenchError as error:
            raise BenchError(f"din {state}: {error}") from None
        rows.append(("phase_margin", margin))
        rows.append(("ugf_mhz", ugf / 1e6))
        rows.append(("ugf_ratio", ratio))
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
