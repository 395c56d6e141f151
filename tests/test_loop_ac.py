import math
import os
import pathlib
import subprocess
import sys

import pytest

from spice import load_module

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cmfb.sp"
POST = ROOT / "benches" / "cmfb_post.py"
STUDY = ROOT / "studies" / "loop_ac.py"

sys.path.insert(0, str(ROOT / "studies"))

import corners  # noqa: E402

loop_ac = load_module("loop_ac", STUDY)

# The bench is held to what its own post script reads from the study's Z_open / (1 + L).
# The transient and the AC analysis differ by 0.13 degrees and 2.0 % at tt on the
# schematic, and by at most 0.11 degrees and 2.2 % at the other locked corners. 1 degree
# and 5 % hold that with room and still catch a crossover off by a factor of 2.
MARGIN_TOLERANCE = 1
UGF_TOLERANCE = 0.05

# The bench counts the proportional part of the loop admittance, from the zero of xrz and
# xcc, in the output admittance, so the broken loop crosses over higher and its margin
# differs by definition. The band bounds that distance both ways, and the broken loop may
# lie no more than 1 degree below the bench, whose margin feeds the binding row.
BROKEN_LOOP_DISTANCE = 5
BROKEN_LOOP_BELOW = 1
CORNERS = ["tt", "ff_cold"]
BACKSTOP = 900
# the bench's 3 us at steps of 2 ns take about 1500 time points
BENCH_POINTS = 5000


def simulate(command, **options):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=BACKSTOP,
                              **options)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(map(str, command))} ran past the {BACKSTOP} s backstop")


def bench_figures(workdir, corner):
    header, _ = corners.header(corner)
    deck = [BENCH.read_text().splitlines()[0], header, f".include {loop_ac.NETLIST}"]
    for line in BENCH.read_text().splitlines()[1:]:
        if line.split()[:1] == ["tran"]:
            deck.append(f"stop after {BENCH_POINTS}")
        deck.append(line)
    workdir.mkdir(parents=True)
    corners.spinit(workdir)
    output = corners.run_deck(workdir / "run.sp", "\n".join(deck) + "\n", BACKSTOP)
    (workdir / "run.log").write_text(output)
    result = simulate([sys.executable, str(POST), str(workdir / "run.log")])
    assert result.returncode == 0, result.stderr
    rows = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        rows.setdefault(name, []).append(float(value))
    return {state: {name: rows[name][index] for name in ("phase_margin", "ugf_mhz")}
            for index, state in enumerate(("high", "low"))}


def study_figures(workdir, corner):
    result = simulate([sys.executable, str(STUDY), "--corner", corner, "--workdir", str(workdir)],
                      cwd=ROOT)
    assert result.returncode == 0, result.stderr
    rows = {}
    names = []
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "din":
            names = words[1:]
        elif words and words[0] in ("high", "low"):
            rows[words[0]] = {name: None if word == "none" else float(word)
                              for name, word in zip(names, words[1:])}
    assert set(rows) == {"high", "low"}, result.stdout
    return rows


@pytest.fixture(scope="module", params=CORNERS)
def figures(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"loop_{request.param}")
    return (bench_figures(folder / "bench", request.param),
            study_figures(folder / "ac", request.param))


@pytest.mark.parametrize("state", ["high", "low"])
def test_bench_margin_follows_the_closed_loop_reading(figures, state):
    bench, study = figures
    assert bench[state]["phase_margin"] == pytest.approx(study[state]["bench_margin"],
                                                         abs=MARGIN_TOLERANCE)


@pytest.mark.parametrize("state", ["high", "low"])
def test_bench_crossover_follows_the_closed_loop_reading(figures, state):
    bench, study = figures
    assert bench[state]["ugf_mhz"] == pytest.approx(study[state]["bench_ugf_mhz"],
                                                    rel=UGF_TOLERANCE)


@pytest.mark.parametrize("state", ["high", "low"])
def test_broken_loop_margin_follows_the_bench(figures, state):
    bench, study = figures
    assert study[state]["phase_margin"] == pytest.approx(bench[state]["phase_margin"],
                                                         abs=BROKEN_LOOP_DISTANCE)


@pytest.mark.parametrize("state", ["high", "low"])
def test_broken_loop_margin_not_below_the_bench(figures, state):
    bench, study = figures
    assert study[state]["phase_margin"] >= bench[state]["phase_margin"] - BROKEN_LOOP_BELOW


def run_study(tmp_path, *arguments, env=None):
    return simulate([sys.executable, str(STUDY), "--workdir", str(tmp_path), *arguments],
                    cwd=ROOT, env=env)


def test_netlist_without_the_amplifier_input_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    lines = []
    for line in (ROOT / "design" / "lvds_tx" / "lvds_tx.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] == "xma1":
            words[2] = "vref"
            line = " ".join(words)
        lines.append(line)
    netlist.write_text("\n".join(lines) + "\n")
    result = run_study(tmp_path, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "xma1" in result.stderr
    assert result.stdout == ""


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt lvds_tx VDD VSS DIN VREF OUTP OUTN\n"
                       "xma1 cd1 vcm ctail VSS nokit_nfet w=5 l=1\n"
                       ".ends\n")
    result = run_study(tmp_path, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert result.stdout == ""


def test_missing_kit_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_study(tmp_path, env=env)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_loop_gain_that_never_falls_through_1_fails():
    frequencies = [1e3 * 10 ** (step / 10) for step in range(60)]
    with pytest.raises(loop_ac.StudyError, match="never falls"):
        loop_ac.loop_figures(frequencies, [complex(0, -1e9 / frequency) for frequency in frequencies])


def test_runs_on_other_frequencies_fail():
    frequencies = [1e3 * 10 ** (step / 50) for step in range(300)]
    with pytest.raises(loop_ac.StudyError, match="differ in frequency"):
        loop_ac.same_sweep(frequencies, [frequency * 1.001 for frequency in frequencies])
    with pytest.raises(loop_ac.StudyError, match="frequencies"):
        loop_ac.same_sweep(frequencies, frequencies[:-1])


def test_sweep_short_of_the_bench_frequencies_fails():
    frequencies = [1e3 * 10 ** (step / 50) for step in range(250)]
    values = [complex(1, 0)] * len(frequencies)
    with pytest.raises(loop_ac.StudyError, match="does not cover"):
        loop_ac.on_bench_frequencies(frequencies, values)


def test_bench_reading_of_a_known_loop():
    # an integrator K/s and an output pole at 2 MHz give a 45 degree margin at the pole
    frequencies = [1e3 * 10 ** (step / 50) for step in range(300)]
    pole = 2 * math.pi * 2e6
    impedance = [1 / (1e-12 * (pole + 2j * math.pi * frequency)) for frequency in frequencies]
    loop = [1e-12 * pole * math.sqrt(2) * pole / (2j * math.pi * frequency) * z
            for frequency, z in zip(frequencies, impedance)]
    ugf, margin, ratio = loop_ac.bench_figures(frequencies, loop, impedance)
    assert ugf == pytest.approx(2e6, rel=0.01)
    assert margin == pytest.approx(45, abs=0.2)
    assert ratio == pytest.approx(1, rel=0.01)


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "loop_din1"
    path.write_text("".join(f" {1e3 * step:.6e} 1.0 0.5 1.0 0.0\n" for step in range(1, 20))
                    .replace("0.5", "0.x5", 1))
    with pytest.raises(loop_ac.StudyError, match="unreadable"):
        loop_ac.read_complex(path, 2)


SWEEP = [1e3 * 10 ** (step / 100) for step in range(600)]


def third_order(gain, corner):
    # |L| is gain / 8 where the phase passes -180 degrees, at sqrt(3) times the corner
    return [gain / (1 + 1j * frequency / corner) ** 3 for frequency in SWEEP]


def test_gain_margin_of_a_third_order_loop():
    loop = third_order(4, 1e5)
    ugf, _ = loop_ac.loop_figures(SWEEP, loop)
    margin, _ = loop_ac.above_crossover(SWEEP, loop, ugf)
    assert margin == pytest.approx(20 * math.log10(8 / 4), abs=0.02)


def test_gain_margin_just_past_zero():
    # a loop gain of 8.1 leaves -0.11 dB, and the phase passes -180 degrees before the
    # crossover, which must read as a negative margin and not as none
    loop = third_order(8.1, 1e5)
    ugf, _ = loop_ac.loop_figures(SWEEP, loop)
    margin, _ = loop_ac.above_crossover(SWEEP, loop, ugf)
    assert margin == pytest.approx(-0.108, abs=0.02)


def test_phase_that_never_reaches_180_gives_no_gain_margin():
    loop = [1e3 / (1j * frequency / 1e3) for frequency in SWEEP]
    ugf, _ = loop_ac.loop_figures(SWEEP, loop)
    margin, peak = loop_ac.above_crossover(SWEEP, loop, ugf)
    assert margin is None
    assert peak < 0.5


def shelves(first, second):
    # an integrator with two shelves of loop gain above crossover, at 10 and 100 MHz
    loop = []
    for frequency in SWEEP:
        value = 1e6 / (1j * frequency)
        if 9e6 < frequency < 11e6:
            value = first * 1j * frequency / abs(frequency)
        elif 9e7 < frequency < 1.1e8:
            value = second * 1j * frequency / abs(frequency)
        loop.append(value)
    return loop


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_peak_above_crossover_is_the_largest_shelf(first, second):
    loop = shelves(first, second)
    ugf, _ = loop_ac.loop_figures(SWEEP, loop)
    _, peak = loop_ac.above_crossover(SWEEP, loop, ugf)
    assert peak == pytest.approx(0.7)


def test_sweep_ending_below_twice_the_crossover_fails():
    frequencies = SWEEP[:300]
    loop = [1e5 / (1j * frequency) for frequency in frequencies]
    ugf, _ = loop_ac.loop_figures(frequencies, loop)
    with pytest.raises(loop_ac.StudyError, match="twice the crossover"):
        loop_ac.above_crossover(frequencies, loop, ugf * 10)
