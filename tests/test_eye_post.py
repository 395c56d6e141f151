import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from bolvod import eye as eye_plot
from spice import ROOT, load_module, run_bench

CASES = ROOT / "tests" / "cases" / "eye"
POST = ROOT / "benches" / "eye_post.py"
BENCH = ROOT / "benches" / "eye400.sp"

eye_post = load_module("eye_post", POST)
waves = load_module("eye_waves", CASES / "waves.py")

NAMES = ["idd", "eye_height", "eye_width", "bit_errors", "vos_pp", "sink_vds_min"]
MEASURED = range(waves.LEAD, waves.LEAD + waves.MEASURED)
ONES = [bit for bit in MEASURED if waves.SENT[bit]]
ZEROS = [bit for bit in MEASURED if not waves.SENT[bit]]
# bits entered by a crossing inside the measured span
CROSSINGS = [bit for bit in MEASURED[1:] if waves.SENT[bit] != waves.SENT[bit - 1]]
PS = 1e-12
MV = 0.5
WIDTH_PS = 2
POINTS = 200000


def run_file(path):
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


def values(stdout):
    rows = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in rows
        rows[name] = float(value)
    return rows


def passes(result):
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == NAMES
    return values(result.stdout)


def fails(result):
    return result.returncode != 0 and result.stdout == "" and "eye_post:" in result.stderr


def figures(tmp_path, **case):
    return passes(run_file(waves.run(tmp_path, **case)))


def middle(bit):
    return waves.crossing(bit) + waves.BIT / 2


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return waves.run(tmp_path_factory.mktemp("plain"))


def with_log(plain, tmp_path, text):
    """The post's result on text as the log beside a copy of the plain raw file."""
    shutil.copy(plain.parent / "eye.raw", tmp_path / "eye.raw")
    (tmp_path / "run.log").write_text(text)
    return run_file(tmp_path / "run.log")


def edit_line(text, prefix, change):
    lines = text.splitlines()
    (index,) = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    lines[index] = change(lines[index])
    return "\n".join(lines) + "\n"


def counter_line(text, name, levels):
    return edit_line(text, f"counter {name} ", lambda line: f"counter {name} {levels}")


# known eyes

def test_plain_eye(plain):
    rows = passes(run_file(plain))
    assert rows["eye_height"] == pytest.approx(2 * waves.SWING * 1e3, abs=MV)
    assert rows["eye_width"] == pytest.approx(waves.BIT / PS, abs=WIDTH_PS)
    assert rows["idd"] == pytest.approx(waves.SUPPLY * 1e3, abs=1e-4)
    assert rows["bit_errors"] == 0
    assert rows["vos_pp"] == pytest.approx(0, abs=MV)
    assert rows["sink_vds_min"] == pytest.approx(waves.SINK * 1e3, abs=MV)


def test_eye_of_known_height_and_width(tmp_path):
    levels = {bit: 0.30 if sent else 0.26 for bit, sent in enumerate(waves.SENT)}
    offsets = {CROSSINGS[10]: -70 * PS, CROSSINGS[40]: 50 * PS}
    rows = figures(tmp_path, levels=levels, offsets=offsets)
    assert rows["eye_height"] == pytest.approx(560, abs=MV)
    assert rows["eye_width"] == pytest.approx(2500 - 120, abs=WIDTH_PS)


@pytest.mark.parametrize("shift", [0.49, 0.51], ids=["under half a bit", "over half a bit"])
def test_width_of_crossings_half_a_bit_from_the_latency(tmp_path, shift):
    offsets = {CROSSINGS[10]: -70 * PS, CROSSINGS[40]: 50 * PS}
    plain = figures(tmp_path / "plain", offsets=offsets)
    log = tmp_path / "plain" / "run.log"
    moved = re.sub(r" latency \S+", f" latency {waves.LATENCY + shift * waves.BIT:g}", log.read_text())
    result = with_log(log, tmp_path, moved)
    assert passes(result)["eye_width"] == pytest.approx(plain["eye_width"], abs=WIDTH_PS)
    assert plain["eye_width"] == pytest.approx(2500 - 120, abs=WIDTH_PS)


@pytest.mark.parametrize("first, second", [(0.30, 0.28), (0.28, 0.30)], ids=["lower second", "lower first"])
def test_lowest_one_in_either_order(tmp_path, first, second):
    rows = figures(tmp_path, levels={ONES[10]: first, ONES[50]: second})
    assert rows["eye_height"] == pytest.approx((0.28 + waves.SWING) * 1e3, abs=MV)


@pytest.mark.parametrize("first, second", [(0.29, 0.27), (0.27, 0.29)], ids=["higher second", "higher first"])
def test_highest_zero_in_either_order(tmp_path, first, second):
    rows = figures(tmp_path, levels={ZEROS[10]: first, ZEROS[50]: second})
    assert rows["eye_height"] == pytest.approx((waves.SWING + 0.27) * 1e3, abs=MV)


@pytest.mark.parametrize(
    "first, second, other, width",
    [
        (-30, -60, 40, 2400),
        (-60, -30, 40, 2400),
        (30, 50, -20, 2430),
        (50, 30, -20, 2430),
    ],
    ids=["early second", "early first", "late second", "late first"],
)
def test_widest_phase_in_either_order(tmp_path, first, second, other, width):
    offsets = {CROSSINGS[5]: first * PS, CROSSINGS[45]: second * PS, CROSSINGS[25]: other * PS}
    rows = figures(tmp_path, offsets=offsets)
    assert rows["eye_width"] == pytest.approx(width, abs=WIDTH_PS)


@pytest.mark.parametrize("first, second", [(0.020, 0.030), (0.030, 0.020)], ids=["greater second", "greater first"])
def test_greatest_common_mode_in_either_order(tmp_path, first, second):
    rows = figures(tmp_path, common=[(middle(30), first), (middle(90), second)])
    assert rows["vos_pp"] == pytest.approx(30, abs=MV)


@pytest.mark.parametrize("first, second", [(0.40, 0.45), (0.45, 0.40)], ids=["least second", "least first"])
def test_least_sink_voltage_in_either_order(tmp_path, first, second):
    rows = figures(tmp_path, sink=[(middle(30), first), (middle(90), second)])
    assert rows["sink_vds_min"] == pytest.approx((waves.SINK - 0.45) * 1e3, abs=MV)


def test_bits_outside_the_measured_span_left_out(tmp_path):
    start, end = waves.span()
    before = waves.LEAD - 1
    after = waves.LEAD + waves.MEASURED
    assert waves.crossing(before + 1) == pytest.approx(start)
    assert waves.crossing(after) == pytest.approx(end)
    rows = figures(
        tmp_path,
        levels={before: 0.05, after: 0.05},
        common=[(start - 0.5 * waves.BIT, 0.2), (end + 0.5 * waves.BIT, 0.2)],
        sink=[(start - 0.5 * waves.BIT, 0.6), (end + 0.5 * waves.BIT, 0.6)],
    )
    assert rows["eye_height"] == pytest.approx(2 * waves.SWING * 1e3, abs=MV)
    assert rows["vos_pp"] == pytest.approx(0, abs=MV)
    assert rows["sink_vds_min"] == pytest.approx(waves.SINK * 1e3, abs=MV)


def test_closed_eye_has_no_width(tmp_path):
    # A one 10 mV below zero and a zero 20 mV above it close the eye by 30 mV. One late crossing
    # keeps the common crossing phase, where every other bit passes zero, from being the best.
    levels = {ONES[20]: -0.01, ZEROS[20]: -0.02}
    rows = figures(tmp_path, levels=levels, offsets={CROSSINGS[60]: 300 * PS})
    assert rows["eye_height"] == pytest.approx(-30, abs=MV)
    assert rows["eye_width"] == 0


def test_idd_by_hand(tmp_path):
    # 4 mA, and 1 mA more on [0, 100) and [200, 300) ns and less on [100, 200) and [300, 400) ns,
    # taken over the source clock edges of the measured bits, [3.75, 321.25] ns. The square wave
    # adds 96.25 - 100 + 100 - 21.25 = 75 ns of 1 mA over 317.5 ns.
    assert (waves.LEAD - 0.5) * waves.BIT == pytest.approx(3.75e-9)
    assert (waves.LEAD + waves.MEASURED - 0.5) * waves.BIT == pytest.approx(321.25e-9)
    rows = figures(tmp_path, square=(1e-3, 200e-9))
    assert rows["idd"] == pytest.approx(4 + 75 / 317.5, abs=1e-4)


@pytest.mark.parametrize("delay, passed", [(550, True), (600, False)])
def test_din_either_side_of_a_quarter_bit_after_the_clock(tmp_path, delay, passed):
    # din crosses VDD/2 half its 100 ps edge after it starts
    result = run_file(waves.run(tmp_path, din_start=delay * PS))
    if passed:
        passes(result)
    else:
        assert fails(result)
        assert "650 ps after a source clock edge" in result.stderr


# counters

@pytest.mark.parametrize("levels, errors", [("1 0 1 0 0 0 0 0", 5), ("1 1 1 1 1 1 1 0", 127)])
def test_error_count_read_lsb_first(plain, tmp_path, levels, errors):
    text = counter_line(plain.read_text(), "e", levels)
    assert passes(with_log(plain, tmp_path, text))["bit_errors"] == errors


def test_more_errors_than_bits_fails(plain, tmp_path):
    result = with_log(plain, tmp_path, counter_line(plain.read_text(), "e", "0 0 0 0 0 0 0 1"))
    assert fails(result)
    assert "128 errors in 127 bits" in result.stderr


@pytest.mark.parametrize(
    "level, errors",
    [("0.09", 0), ("-0.09", 0), ("0.91", 8), ("1.09", 8), ("0.11", None), ("-0.11", None),
     ("0.89", None), ("1.11", None), ("0.5", None)],
)
def test_counter_level_either_side_of_the_tolerance(plain, tmp_path, level, errors):
    text = counter_line(plain.read_text(), "e", f"0 0 0 {level} 0 0 0 0")
    result = with_log(plain, tmp_path, text)
    if errors is None:
        assert fails(result)
        assert "neither 0 nor 1" in result.stderr
    else:
        assert passes(result)["bit_errors"] == errors


@pytest.mark.parametrize(
    "levels, passed",
    [("0 1 1 1 1 1 1 0", False), ("0 0 0 0 0 0 0 1", False), ("1 1 1 1 1 1 1 0", True),
     ("0.91 1.09 1 1 1 1 1 0.09", True)],
    ids=["126", "128", "127", "127 off level"],
)
def test_compared_count(plain, tmp_path, levels, passed):
    result = with_log(plain, tmp_path, counter_line(plain.read_text(), "c", levels))
    if passed:
        passes(result)
    else:
        assert fails(result)
        assert "not 127" in result.stderr


# the log

def test_missing_log_fails(tmp_path):
    assert fails(run_file(tmp_path / "absent.log"))


@pytest.mark.parametrize("prefix", ["eye ", "counter e ", "counter c "])
def test_missing_line_fails(plain, tmp_path, prefix):
    lines = plain.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(prefix)]
    assert len(kept) == len(lines) - 1
    assert fails(with_log(plain, tmp_path, "\n".join(kept) + "\n"))


@pytest.mark.parametrize("prefix", ["eye ", "counter e ", "counter c "])
def test_line_printed_twice_fails(plain, tmp_path, prefix):
    text = plain.read_text()
    (line,) = [line for line in text.splitlines() if line.startswith(prefix)]
    result = with_log(plain, tmp_path, text + line + "\n")
    assert fails(result)
    assert "twice" in result.stderr


@pytest.mark.parametrize(
    "prefix, change",
    [
        ("eye ", lambda line: line.replace(" bit ", " bit x")),
        ("eye ", lambda line: line.replace(" latency ", " latency nan")),
        ("eye ", lambda line: re.sub(r" bit \S+", " bit 0", line)),
        ("eye ", lambda line: line.replace(" lead 2", " lead 2.5")),
        ("eye ", lambda line: line.split(" raw ")[0]),
        ("counter e ", lambda line: line + " 0"),
        ("counter e ", lambda line: line.rsplit(" ", 1)[0]),
        ("counter c ", lambda line: line.replace("counter c", "counter x")),
        ("counter e ", lambda line: line.replace(" 0 0 0", " 0 nan 0")),
        ("counter c ", lambda line: line.replace(" 1 1", " 1 one")),
    ],
    ids=["bit", "latency not finite", "bit zero", "lead", "no raw", "nine bits", "seven bits",
         "counter name", "level not finite", "level"],
)
def test_garbled_line_fails(plain, tmp_path, prefix, change):
    text = plain.read_text()
    edited = edit_line(text, prefix, change)
    assert edited != text
    assert fails(with_log(plain, tmp_path, edited))


# the raw file

def raw_values(path):
    data = path.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    count = int(re.search(rb"No\. Variables: (\d+)", data[:start])[1])
    return data[:start], np.frombuffer(data[start:], dtype="<f8").reshape(-1, count).copy()


def patched(plain, tmp_path, change):
    header, table = raw_values(plain.parent / "eye.raw")
    change(table)
    (tmp_path / "eye.raw").write_bytes(header + table.astype("<f8").tobytes())
    (tmp_path / "run.log").write_text(plain.read_text())
    return run_file(tmp_path / "run.log")


def test_missing_raw_file_fails(plain, tmp_path):
    (tmp_path / "run.log").write_text(plain.read_text())
    result = run_file(tmp_path / "run.log")
    assert fails(result)
    assert "no raw file" in result.stderr


def test_raw_named_in_the_log_is_read(plain, tmp_path):
    shutil.copy(plain.parent / "eye.raw", tmp_path / "other.raw")
    text = edit_line(plain.read_text(), "eye ", lambda line: line.replace("raw eye.raw", "raw other.raw"))
    (tmp_path / "run.log").write_text(text)
    passes(run_file(tmp_path / "run.log"))
    (tmp_path / "other.raw").unlink()
    shutil.copy(plain.parent / "eye.raw", tmp_path / "eye.raw")
    assert fails(run_file(tmp_path / "run.log"))


@pytest.mark.parametrize("past, passed", [(-100, False), (10, True)], ids=["short", "just past"])
def test_raw_stopped_either_side_of_the_span_end(tmp_path, past, passed):
    stop = waves.span()[1] + past * PS
    result = run_file(waves.run(tmp_path, stop=stop))
    if passed:
        passes(result)
    else:
        assert fails(result)
        assert "before the end of the measured bits" in result.stderr


def test_raw_cut_short_on_disk_fails(plain, tmp_path):
    data = (plain.parent / "eye.raw").read_bytes()
    (tmp_path / "eye.raw").write_bytes(data[: len(data) * 2 // 3])
    (tmp_path / "run.log").write_text(plain.read_text())
    result = run_file(tmp_path / "run.log")
    assert fails(result)
    assert "cannot read" in result.stderr


def test_raw_without_sink_node_fails(tmp_path):
    vectors = [vector for vector in waves.VECTORS if vector != "v(xdut.nbot)"]
    result = run_file(waves.run(tmp_path, vectors=vectors))
    assert fails(result)
    assert "has no v(xdut.nbot)" in result.stderr


@pytest.mark.parametrize("column", [0, 1, 2, 3, 4, 5])
def test_value_not_finite_fails(plain, tmp_path, column):
    def change(table):
        table[len(table) // 2, column] = np.nan
    result = patched(plain, tmp_path, change)
    assert fails(result)
    assert "not finite" in result.stderr


def test_time_not_increasing_fails(plain, tmp_path):
    def change(table):
        index = len(table) // 2
        table[[index, index + 1], 0] = table[[index + 1, index], 0]
    result = patched(plain, tmp_path, change)
    assert fails(result)
    assert "time does not increase" in result.stderr


def test_raw_copied_unchanged_passes(plain, tmp_path):
    assert passes(patched(plain, tmp_path, lambda table: None)) == passes(run_file(plain))


# the checker of the eye400 deck, on an ideal stand-in

def checker(tmp_path, change=None, latency=None):
    """Runs benches/eye400.sp on the stand-in at tt and returns its output and the post's result."""
    standin = (CASES / "standin.spice").read_text()
    if change:
        edited = change(standin)
        assert edited != standin
        standin = edited
    netlist = tmp_path / "lvds_tx.spice"
    netlist.write_text(standin)

    deck = BENCH.read_text()
    if latency is not None:
        given = f"latency={deck_parameter('latency')}"
        assert deck.count(given) == 1
        deck = deck.replace(given, f"latency={latency:g}n")
    bench = tmp_path / "eye400.sp"
    bench.write_text(deck)

    output = run_bench(bench, "tt", tmp_path / "run", netlist=netlist, points=POINTS)
    return output, run_file(tmp_path / "run" / "run.log")


def deck_parameter(name):
    return re.search(rf"\b{name}=(\S+)", BENCH.read_text())[1]


def latency_ns():
    return float(deck_parameter("latency").removesuffix("n"))


def test_deck_parameters_of_the_checker_cases():
    assert deck_parameter("bit") == "2.5n"
    assert deck_parameter("lead") == "8"
    assert 0 < latency_ns() < 2.5


def test_checker_on_the_stand_in(tmp_path):
    output, result = checker(tmp_path)
    assert "counter c 1 1 1 1 1 1 1 0" in output.splitlines()
    rows = passes(result)
    assert rows["bit_errors"] == 0
    # the stand-in draws 3.3 V over 1 and 3.3 kohm, and nbot divides VDD by 3.3
    assert rows["eye_height"] == pytest.approx(640, abs=MV)
    assert rows["eye_width"] == pytest.approx(2500, abs=WIDTH_PS)
    assert rows["idd"] == pytest.approx(4.3, abs=1e-3)
    assert rows["sink_vds_min"] == pytest.approx(1000, abs=MV)


def swap_outputs(text):
    return text.replace("boutp outp vss", "boutp outn vss").replace("boutn outn vss", "boutn outp vss")


def stuck(level):
    return lambda text: text.replace("v=2*v(din,vss)/v(vdd,vss)-1", f"v={level}")


# a period of PRBS7 holds 64 ones and 63 zeros, so an output stuck high misses the zeros
@pytest.mark.parametrize(
    "change, errors",
    [(swap_outputs, 127), (stuck(1), 63), (stuck(-1), 64)],
    ids=["outputs swapped", "stuck high", "stuck low"],
)
def test_checker_counts_wrong_bits(tmp_path, change, errors):
    output, result = checker(tmp_path, change)
    assert "counter c 1 1 1 1 1 1 1 0" in output.splitlines()
    assert passes(result)["bit_errors"] == errors


def test_checker_counts_one_flipped_bit(tmp_path):
    # the flip covers the slot of measured bit 48 as the deck places it, whose middle the checker samples
    start = (48 - 0.5) * 2.5 + latency_ns()
    end = start + 2.5
    flip = f"vflip flip vss pwl(0 1 {start}n 1 {start + 0.02}n -1 {end}n -1 {end + 0.02}n 1)"
    output, result = checker(tmp_path, lambda text: text.replace("vflip flip vss 1", flip))
    assert "counter c 1 1 1 1 1 1 1 0" in output.splitlines()
    assert passes(result)["bit_errors"] == 1


def test_checker_with_latency_a_bit_late(tmp_path):
    output, result = checker(tmp_path, latency=latency_ns() + 2.5)
    assert "counter c 1 1 1 1 1 1 1 0" in output.splitlines()
    assert passes(result)["bit_errors"] >= 40


# a latency a bit early would start the checker before the transient, so the stand-in is made a bit
# slower instead, in the next test
@pytest.mark.parametrize("latency, refused", [(0.6249e-9, True), (0.6251e-9, False)],
                         ids=["under a quarter bit", "over a quarter bit"])
def test_latency_of_a_quarter_bit(plain, tmp_path, latency, refused):
    text = edit_line(plain.read_text(), "eye ", lambda line: re.sub(r" latency \S+", f" latency {latency:g}", line))
    result = with_log(plain, tmp_path, text)
    assert fails(result) == refused
    if refused:
        assert "quarter bit" in result.stderr


def test_checker_on_a_stand_in_one_bit_slower(tmp_path):
    # each bit is compared with the one before it, and a period of PRBS7 changes level 64 times
    output, result = checker(tmp_path, lambda text: text.replace("td=0.7n", "td=3.2n"))
    assert "counter c 1 1 1 1 1 1 1 0" in output.splitlines()
    assert passes(result)["bit_errors"] == 64


# make plot

def test_eye_diagram_drawn_from_a_run(plain, tmp_path, capsys):
    assert eye_plot.main(["--out", str(tmp_path), "--log", str(plain)]) == 0
    out = capsys.readouterr().out
    assert f"read {plain.parent / 'eye.raw'}" in out
    assert (tmp_path / eye_plot.FILE_NAME).stat().st_size > 0


def test_eye_diagram_without_a_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert eye_plot.last_run() is None
    assert eye_plot.main(["--out", str(tmp_path / "plots")]) == 1
    assert "no eye400 run at tt" in capsys.readouterr().err
    assert not (tmp_path / "plots" / eye_plot.FILE_NAME).exists()


def test_eye_diagram_of_a_broken_run_fails(plain, tmp_path, capsys):
    (tmp_path / "run.log").write_text(plain.read_text())
    assert eye_plot.main(["--out", str(tmp_path), "--log", str(tmp_path / "run.log")]) == 1
    assert "no raw file" in capsys.readouterr().err
