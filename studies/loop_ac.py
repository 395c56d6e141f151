"""Loop gain of the common-mode loop, broken at the amplifier input, and the output impedance.

The gate of xma1 moves to a new node vcm_in, which follows vcm through a large inductor
at DC and takes an AC source through a large capacitor, so the operating point is the
closed-loop one. With the source held at AC ground, a common-mode AC current into both
outputs gives the common-mode output impedance, whose -3 dB frequency is printed. Note
that the drain capacitance of the sink and the current sources (nbot, ptop) puts a
pole-zero pair below 1 MHz into that impedance, so the -3 dB point lies well below the
pole of the output capacitance and is no measure of it.

The closed-loop impedance Z_open / (1 + L) is interpolated to the frequencies of the cmfb
bench and read by the bench's post script, which gives the figures the bench should read.
The bench takes the loop admittance for a pure integrator and counts the rest in the output
admittance. The zero of xrz and xcc adds a proportional part to the loop admittance, so the
bench's crossover lies below that of the broken loop, although both describe the same
closed-loop impedance.
"""

import argparse
import bisect
import cmath
import math
import pathlib
import sys

from corners import ROOT, header, run_deck, spinit

NETLIST = ROOT / "design" / "lvds_tx" / "lvds_tx.spice"
BENCH_POST = ROOT / "benches" / "cmfb_post.py"
STATES = (("high", 1), ("low", 0))
BACKSTOP = 600

sys.path.insert(0, str(BENCH_POST.parent))

import cmfb_post  # noqa: E402

DECK = """lvds_tx common-mode loop broken at the amplifier input
{header}
.include {netlist}
.param din_level=1 loop_ac=1 current_ac=0
vdd vdd 0 {{vdd}}
vss vss 0 0
vref vref 0 1.25
vdin din 0 {{din_level*vdd}}
vinject inject 0 dc 0 ac {{loop_ac}}
iinp 0 outp dc 0 ac {{current_ac}}
iinn 0 outn dc 0 ac {{current_ac}}
xdut vdd vss din vref outp outn inject lvds_tx
rload outp outn 100
cloadp outp 0 2p
cloadn outn 0 2p
.control
set num_threads=1
set wr_singlescale
foreach level 1 0
  alterparam din_level=$level
  alterparam loop_ac=1
  alterparam current_ac=0
  reset
  ac dec {points} {start} {stop}
  wrdata loop_din$level v(xdut.vcm) v(xdut.vcm_in)
  alterparam loop_ac=0
  alterparam current_ac=1
  reset
  ac dec {points} {start} {stop}
  wrdata impedance_din$level v(outp) v(outn)
end
.endc
.end
"""


class StudyError(Exception):
    pass


def broken_netlist(text):
    """The schematic with the loop broken at the gate of xma1 and a port for the AC source."""
    lines = []
    inside = found = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "lvds_tx":
            inside = True
            line += " inject"
        elif inside and words and words[0].lower() == ".ends":
            lines.append("lbreak vcm vcm_in 1e9")
            lines.append("cbreak vcm_in inject 1")
            inside = False
        elif inside and words and words[0].lower() == "xma1":
            if len(words) < 5 or words[2].lower() != "vcm":
                raise StudyError(f"xma1 gate is not on vcm: {line!r}")
            words[2] = "vcm_in"
            line = " ".join(words)
            found = True
        lines.append(line)
    if not found:
        raise StudyError("no xma1 in the lvds_tx subcircuit")
    return "\n".join(lines) + "\n"


def simulate(workdir, name, deck):
    try:
        run_deck(workdir / f"{name}.sp", deck, BACKSTOP)
    except RuntimeError as error:
        raise StudyError(str(error)) from None


def read_complex(path, count):
    """Frequency and count complex values per line, from a wrdata file."""
    if not path.is_file():
        raise StudyError(f"no data in {path}")
    frequencies = []
    values = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"unreadable line in {path}: {line!r}") from None
        if len(numbers) != 1 + 2 * count:
            raise StudyError(f"unexpected columns in {path}: {line!r}")
        frequencies.append(numbers[0])
        values.append([complex(numbers[i], numbers[i + 1]) for i in range(1, len(numbers), 2)])
    if len(frequencies) < 10:
        raise StudyError(f"too few points in {path}")
    return frequencies, values


def crossing(frequencies, magnitudes, level):
    """First frequency, interpolated on log scales, where a falling magnitude passes level."""
    for index in range(1, len(frequencies)):
        before, after = magnitudes[index - 1], magnitudes[index]
        if before >= level > after:
            fraction = math.log(before / level) / math.log(before / after)
            low, high = frequencies[index - 1], frequencies[index]
            return index, low * (high / low) ** fraction
    return None, None


def unwrapped_phase(values):
    """Phase in degrees, continuous from the first point."""
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def loop_figures(frequencies, loop):
    magnitudes = [abs(value) for value in loop]
    if magnitudes[0] <= 1:
        raise StudyError(f"loop gain below 1 at {frequencies[0]:g} Hz")
    phases = unwrapped_phase(loop)
    if not -100 < phases[0] < 10:
        raise StudyError(f"loop gain phase {phases[0]:.1f} degrees at {frequencies[0]:g} Hz")
    index, ugf = crossing(frequencies, magnitudes, 1.0)
    if ugf is None:
        raise StudyError("loop gain never falls through 1")

    low, high = frequencies[index - 1], frequencies[index]
    fraction = math.log(ugf / low) / math.log(high / low)
    phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
    return ugf, 180 + phase


def above_crossover(frequencies, loop, ugf):
    """Gain margin (dB, None if the phase never reaches -180 degrees) and the largest loop
    gain above twice the unity-gain frequency, which is 1 or more at a second crossover."""
    magnitudes = [abs(value) for value in loop]
    phases = unwrapped_phase(loop)
    above = [index for index, frequency in enumerate(frequencies) if frequency > 2 * ugf]
    if not above:
        raise StudyError(f"the sweep stops below twice the crossover, {2 * ugf:g} Hz")
    peak = max(magnitudes[index] for index in above)

    margin = None
    for index in range(1, len(frequencies)):
        if phases[index - 1] > -180 >= phases[index]:
            fraction = (phases[index - 1] + 180) / (phases[index - 1] - phases[index])
            magnitude = magnitudes[index - 1] * (magnitudes[index] / magnitudes[index - 1]) ** fraction
            margin = -20 * math.log10(magnitude)
            break
    return margin, peak


def same_sweep(loop_frequencies, impedance_frequencies):
    if len(loop_frequencies) != len(impedance_frequencies):
        raise StudyError(f"the loop run has {len(loop_frequencies)} frequencies and the "
                         f"impedance run {len(impedance_frequencies)}")
    for first, second in zip(loop_frequencies, impedance_frequencies):
        if abs(first - second) > 1e-6 * first:
            raise StudyError(f"the loop and impedance runs differ in frequency at {first:g} Hz")


def on_bench_frequencies(frequencies, values):
    """Values at the bench's frequencies, log magnitude and phase interpolated on log frequency."""
    wanted = cmfb_post.FREQUENCIES
    if not frequencies[0] <= wanted[0] or not wanted[-1] <= frequencies[-1]:
        raise StudyError(f"the sweep does not cover the bench's {wanted[0]:g} to "
                         f"{wanted[-1]:g} Hz")
    phases = unwrapped_phase(values)
    result = []
    for frequency in wanted:
        index = max(1, bisect.bisect_left(frequencies, frequency))
        low, high = frequencies[index - 1], frequencies[index]
        fraction = math.log(frequency / low) / math.log(high / low)
        before, after = abs(values[index - 1]), abs(values[index])
        magnitude = before * (after / before) ** fraction
        phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
        result.append(cmath.rect(magnitude, math.radians(phase)))
    return result


def bench_figures(frequencies, loop, impedance):
    """What the cmfb bench reads from the closed-loop impedance."""
    closed = [open_loop / (1 + gain) for open_loop, gain in zip(impedance, loop)]
    try:
        return cmfb_post.impedance_figures(cmfb_post.FREQUENCIES,
                                           on_bench_frequencies(frequencies, closed))
    except cmfb_post.BenchError as error:
        raise StudyError(f"bench reading: {error}") from None


def pole_figure(frequencies, impedance):
    magnitudes = [abs(value) for value in impedance]
    _, pole = crossing(frequencies, magnitudes, magnitudes[0] / math.sqrt(2))
    if pole is None:
        raise StudyError("the output impedance never falls 3 dB")
    return pole


def run_corner(workdir, netlist, args):
    text, _ = header(args.corner)
    deck = DECK.format(header=text, netlist=netlist.name,
                       points=args.points, start=args.start, stop=args.stop)
    simulate(workdir, "loop_ac", deck)

    rows = []
    for state, level in STATES:
        frequencies, values = read_complex(workdir / f"loop_din{level}", 2)
        loop = []
        for vcm, vcm_in in values:
            if vcm_in == 0:
                raise StudyError(f"no signal at vcm_in, din {state}")
            loop.append(-vcm / vcm_in)
        ugf, margin = loop_figures(frequencies, loop)
        gain_margin, peak = above_crossover(frequencies, loop, ugf)

        impedance_frequencies, values = read_complex(workdir / f"impedance_din{level}", 2)
        same_sweep(frequencies, impedance_frequencies)
        impedance = [(outp + outn) / 2 for outp, outn in values]
        pole = pole_figure(frequencies, impedance)

        try:
            bench = bench_figures(frequencies, loop, impedance)
        except StudyError as error:
            raise StudyError(f"din {state}: {error}") from None
        rows.append((state, ugf, margin, gain_margin, peak, pole, *bench))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="a locked corner or a crossing")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--workdir", default="build/studies/loop_ac")
    parser.add_argument("--points", type=int, default=50, help="per decade")
    parser.add_argument("--start", default="1k")
    parser.add_argument("--stop", default="10g")
    args = parser.parse_args(argv)

    workdir = pathlib.Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        for stale in ("loop_din1", "loop_din0", "impedance_din1", "impedance_din0"):
            (workdir / stale).unlink(missing_ok=True)
        netlist = workdir / "lvds_tx_broken.spice"
        netlist.write_text(broken_netlist(pathlib.Path(args.netlist).read_text()))

        spinit(workdir)
        rows = run_corner(workdir, netlist, args)
    except (OSError, RuntimeError, KeyError, StudyError) as error:
        print(f"loop_ac: {error}", file=sys.stderr)
        return 1

    print(f"lvds_tx common-mode loop at {args.corner}")
    print(f"{'din':<6}{'ugf_mhz':>10}{'phase_margin':>14}{'gain_margin_db':>16}"
          f"{'peak_above_2ugf':>17}{'impedance_3db_mhz':>19}"
          f"{'bench_ugf_mhz':>15}{'bench_margin':>14}{'bench_ugf_ratio':>17}")
    for state, ugf, margin, gain_margin, peak, pole, bench_ugf, bench_margin, bench_ratio in rows:
        gain = "none" if gain_margin is None else f"{gain_margin:.2f}"
        print(f"{state:<6}{ugf / 1e6:>10.3f}{margin:>14.2f}{gain:>16}{peak:>17.3f}"
              f"{pole / 1e6:>19.3f}{bench_ugf / 1e6:>15.3f}{bench_margin:>14.2f}"
              f"{bench_ratio:>17.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
