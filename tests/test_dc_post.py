import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from spice import load_module

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dc"
POST = ROOT / "benches" / "dc_post.py"

dc_post = load_module("dc_post", POST)
make_cases = load_module("make_cases", CASES / "make_cases.py")


def levels_case(tmp_path, levels):
    """A generated case from (outp, outn, rtop) of each state and start."""
    specs = [make_cases.case(din, start, outp=outp, outn=outn, rtop=rtop)
             for (din, start), (outp, outn, rtop) in levels.items()]
    return make_cases.write(tmp_path / "levels", specs)


def settled(high0, high1, low0, low1):
    return {(1, 0): high0, (1, 1): high1, (0, 0): low0, (0, 1): low1}


def run_file(path):
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


def copied(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def run_edited_log(tmp_path, edit, name="tt"):
    folder = copied(name, tmp_path)
    log = folder / "run.txt"
    log.write_text(edit(log.read_text()))
    return run_file(log)


def values(stdout):
    rows = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        rows.setdefault(name, []).append(float(value))
    return rows


def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert result.stdout == ""


def test_levels_at_tt():
    result = run_file(CASES / "tt" / "run.txt")
    assert result.returncode == 0, result.stderr
    rows = values(result.stdout)
    assert rows["vod"] == pytest.approx([323.52] * 4)
    assert rows["vos"] == pytest.approx([1247.6] * 4)
    assert rows["delta_vod"] == [0.0]
    assert rows["delta_vos"] == [0.0]
    assert rows["start_spread"] == [0.0]
    assert rows["vref_error"] == pytest.approx([1.02])
    assert rows["settle"] == pytest.approx([1603.671], abs=0.001)
    assert rows["polarity_errors"] == [0]


def test_vod_is_a_magnitude_and_deltas_are_signed(tmp_path):
    log = levels_case(tmp_path, settled((1.45, 1.10, 1.25), (1.45, 1.10, 1.25),
                                        (1.11, 1.41, 1.25), (1.11, 1.41, 1.25)))
    rows = values(run_file(log).stdout)
    assert rows["vod"] == pytest.approx([350, 350, 300, 300])
    assert rows["delta_vod"] == pytest.approx([50])
    assert rows["delta_vos"] == pytest.approx([275 - 260])

    swapped = levels_case(tmp_path, settled((1.11, 1.41, 1.25), (1.11, 1.41, 1.25),
                                            (1.45, 1.10, 1.25), (1.45, 1.10, 1.25)))
    rows = values(run_file(swapped).stdout)
    assert rows["delta_vod"] == pytest.approx([-50])
    assert rows["delta_vos"] == pytest.approx([260 - 275])


def test_vod_and_vos_printed_from_each_start(tmp_path):
    # a loop that latches from the start at VDD must show in vod and vos themselves
    log = levels_case(tmp_path, settled((1.42, 1.08, 1.25), (3.20, 3.19, 1.25),
                                        (1.08, 1.42, 1.25), (1.08, 1.42, 1.25)))
    rows = values(run_file(log).stdout)
    assert rows["vod"] == pytest.approx([340, 10, 340, 340])
    assert rows["vos"][1] == pytest.approx(3195)


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_start_spread_takes_the_largest(tmp_path, order):
    small = ((1.42, 1.08, 1.25), (1.421, 1.081, 1.25))
    large = ((1.08, 1.42, 1.25), (1.10, 1.42, 1.25))
    if order == "high first":
        levels = settled(small[0], small[1], large[0], large[1])
    else:
        levels = settled(large[0], large[1], small[0], small[1])
    rows = values(run_file(levels_case(tmp_path, levels)).stdout)
    # vod moves 20 mV and vos 10 mV in the state with the larger spread
    assert rows["start_spread"] == pytest.approx([20])


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_vref_error_keeps_the_largest_magnitude_and_its_sign(tmp_path, order):
    small, large = 1.248, 1.262
    first, second = (small, large) if order == "small first" else (large, small)
    levels = settled((1.42, 1.08, first), (1.42, 1.08, first),
                     (1.08, 1.42, second), (1.08, 1.42, second))
    rows = values(run_file(levels_case(tmp_path, levels)).stdout)
    assert rows["vref_error"] == pytest.approx([-12])


@pytest.mark.parametrize("name, latest", [("vdd_last", 6200), ("zero_last", 5600)])
def test_settle_is_the_latest_case(name, latest):
    result = run_file(CASES / name / "run.txt")
    assert result.returncode == 0, result.stderr
    assert values(result.stdout)["settle"] == pytest.approx([latest], abs=0.01)


def test_settle_just_inside_the_averaging_interval():
    # the tail of the ramp inside the last 200 ns lifts the settled level by 6 uV
    result = run_file(CASES / "inside_window" / "run.txt")
    assert result.returncode == 0, result.stderr
    assert values(result.stdout)["settle"] == pytest.approx([9795], abs=0.1)


def test_settle_just_outside_the_averaging_interval_fails():
    result = run_file(CASES / "outside_window" / "run.txt")
    assert_fails(result, "din low start VDD: not settled")


def test_start_that_never_settles_fails():
    result = run_file(CASES / "never_settles" / "run.txt")
    assert_fails(result, "din high start VDD: not settled")


def test_averaging_interval_follows_the_waveform(tmp_path):
    # a bench twice as long reads its settle time against its own last 200 ns
    long = 20e-6
    specs = [make_cases.case(din, start, end=long) for din, start in ((1, 0), (1, 1), (0, 0))]
    specs.append(make_cases.case(0, 1, vos_enters=long - 210e-9, end=long))
    result = run_file(make_cases.write(tmp_path / "long", specs))
    assert result.returncode == 0, result.stderr
    assert values(result.stdout)["settle"] == pytest.approx([19790], abs=0.01)


@pytest.mark.parametrize("wrong", [
    [(1, 0)],
    [(0, 1)],
    [(1, 0), (1, 1)],
    [(0, 0), (0, 1)],
], ids=["din high from 0 V", "din low from VDD", "din high", "din low"])
def test_each_polarity_error_is_counted(tmp_path, wrong):
    specs = []
    for din, start in ((1, 0), (1, 1), (0, 0), (0, 1)):
        if (din, start) in wrong:
            outp, outn = make_cases.HIGH if din == 0 else make_cases.HIGH[::-1]
            specs.append(make_cases.case(din, start, outp=outp, outn=outn))
        else:
            specs.append(make_cases.case(din, start))
    result = run_file(make_cases.write(tmp_path / "polarity", specs))
    assert result.returncode == 0, result.stderr
    rows = values(result.stdout)
    assert rows["polarity_errors"] == [len(wrong)]
    assert rows["vod"] == pytest.approx([323.52] * 4)


def test_equal_outputs_count_as_a_polarity_error(tmp_path):
    specs = [make_cases.case(1, 0), make_cases.case(1, 1, outp=1.25, outn=1.25),
             make_cases.case(0, 0), make_cases.case(0, 1)]
    rows = values(run_file(make_cases.write(tmp_path / "equal", specs)).stdout)
    assert rows["polarity_errors"] == [1]


def test_garbled_settled_line_fails(tmp_path):
    result = run_edited_log(
        tmp_path, lambda text: text.replace("settled din 0 start 1", "settled din 0 strat 1"))
    assert_fails(result, "unreadable line")


def test_missing_state_fails(tmp_path):
    result = run_edited_log(tmp_path, lambda text: text.replace("settled din 0 start 1", "#"))
    assert_fails(result, "no settled levels for din low start VDD")


def test_garbled_number_fails(tmp_path):
    result = run_edited_log(tmp_path, lambda text: re.sub(r"outn 1\.", "outn 1.x", text, count=1))
    assert_fails(result, "outn is not a number")


def test_failed_measure_fails(tmp_path):
    # ngspice leaves the variable name in place when a measure fails
    result = run_edited_log(tmp_path, lambda text: re.sub(r"outp \S+", "outp $&vp", text, count=1))
    assert_fails(result, "outp is not a number")


def test_state_printed_twice_fails(tmp_path):
    def twice(text):
        line = next(line for line in text.splitlines() if line.startswith("settled"))
        return text + line + "\n"
    assert_fails(run_edited_log(tmp_path, twice), "printed twice")


def test_missing_waveform_file_fails(tmp_path):
    folder = copied("tt", tmp_path)
    (folder / "dc_din0_start1").unlink()
    assert_fails(run_file(folder / "run.txt"), "din low start VDD: cannot read")


def test_garbled_waveform_line_fails(tmp_path):
    folder = copied("tt", tmp_path)
    path = folder / "dc_din1_start0"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_file(folder / "run.txt"), "din high start 0 V: unreadable line")


def test_waveform_with_other_columns_fails(tmp_path):
    folder = copied("tt", tmp_path)
    path = folder / "dc_din1_start0"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([" time v(outp) v(outn)"] + lines[1:]) + "\n")
    assert_fails(run_file(folder / "run.txt"), "columns")


def test_truncated_waveform_fails(tmp_path):
    # a run cut short leaves a waveform still moving at its last point
    folder = copied("tt", tmp_path)
    path = folder / "dc_din1_start1"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40]) + "\n")
    assert_fails(run_file(folder / "run.txt"), "din high start VDD: not settled")


def replaced_waveform(tmp_path, rows):
    """The synthetic cases at the tt levels, with the waveform of din high from 0 V replaced by rows."""
    specs = [make_cases.case(din, start) for din, start in ((1, 0), (1, 1), (0, 0), (0, 1))]
    log = make_cases.write(tmp_path / "replaced", specs)
    lines = [" time vod vos"] + [f" {time:.10e} {vod:.10e} {vos:.10e}" for time, vod, vos in rows]
    (log.parent / "dc_din1_start0").write_text("\n".join(lines) + "\n")
    return log


def settled_levels():
    outp, outn = make_cases.HIGH
    return outp - outn, (outp + outn) / 2


@pytest.mark.parametrize("points, passes", [(9, False), (10, True)])
def test_waveform_points_either_side_of_the_fewest(tmp_path, points, passes):
    # the ramp from 0 V reaches its level at 5 us, later than every other case
    vod, vos = settled_levels()
    rows = [(0.0, 0.0, 0.0)] + [((5 + index) * 1e-6, vod, vos) for index in range(points - 1)]
    assert dc_post.FEWEST_POINTS == 10
    result = run_file(replaced_waveform(tmp_path, rows))
    if passes:
        assert result.returncode == 0, result.stderr
        assert values(result.stdout)["settle"] == pytest.approx([5000 * (1 - 1e-3 / vos)], abs=0.01)
    else:
        assert_fails(result, "only 9 points")


@pytest.mark.parametrize("span, passes", [(200e-9, False), (201e-9, True)])
def test_waveform_span_either_side_of_the_averaging_interval(tmp_path, span, passes):
    vod, vos = settled_levels()
    rows = [(index * span / 10, vod, vos) for index in range(11)]
    result = run_file(replaced_waveform(tmp_path, rows))
    if passes:
        assert result.returncode == 0, result.stderr
        assert values(result.stdout)["settle"] == pytest.approx([4000], abs=0.01)
    else:
        assert_fails(result, "shorter than the averaging interval")


def test_empty_waveform_fails(tmp_path):
    folder = copied("tt", tmp_path)
    (folder / "dc_din0_start0").write_text("")
    assert_fails(run_file(folder / "run.txt"), "does not start with the columns")


def test_file_named_twice_fails(tmp_path):
    result = run_edited_log(tmp_path, lambda text: text.replace(
        "file dc_din0_start1", "file dc_din0_start0"))
    assert_fails(result, "named by two cases")


def test_missing_waveform_line_fails(tmp_path):
    result = run_edited_log(tmp_path, lambda text: text.replace(
        "waveform din 1 start 1 file dc_din1_start1", ""))
    assert_fails(result, "no waveform for din high start VDD")


def test_garbled_waveform_log_line_fails(tmp_path):
    result = run_edited_log(tmp_path, lambda text: text.replace(
        "waveform din 1 start 1 file", "waveform din 1 start 1 fle"))
    assert_fails(result, "unreadable line")


def test_missing_log_fails(tmp_path):
    result = run_file(tmp_path / "absent.log")
    assert result.returncode != 0
    assert result.stdout == ""
