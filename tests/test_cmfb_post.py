import math
import pathlib
import shutil
import subprocess
import sys

import pytest

from spice import load_module

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cmfb"
POST = ROOT / "benches" / "cmfb_post.py"

cmfb_post = load_module("cmfb_post", POST)
make_cases = load_module("make_cases", CASES / "make_cases.py")


def run_file(path):
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


def run(log, tmp_path, files=("pm_60_5", "pm_59_5")):
    for name in files:
        shutil.copy(CASES / name, tmp_path / name)
    path = tmp_path / "run.log"
    path.write_text(log)
    return run_file(path)


def values(stdout):
    rows = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        rows.setdefault(name, []).append(float(value))
    return rows


def ratio(margin):
    return 1 / math.tan(math.radians(margin))


def write_two_pole(tmp_path, name, zeta, ugf, pole=0.0, length=make_cases.LENGTH):
    make_cases.write(tmp_path / name,
                     make_cases.response(*make_cases.two_pole(zeta, ugf), pole, length))
    log = tmp_path / "run.log"
    log.write_text(f"response din 1 file {name}\nresponse din 0 file {name}\n")
    return log


def test_margin_just_above_and_below_60():
    result = run_file(CASES / "high_first.txt")
    assert result.returncode == 0, result.stderr
    rows = values(result.stdout)
    assert rows["phase_margin"] == pytest.approx([60.5, 59.5], abs=0.1)
    assert rows["ugf_mhz"] == pytest.approx([4.5, 4.5], rel=0.01)
    assert rows["ugf_ratio"] == pytest.approx([ratio(60.5), ratio(59.5)], rel=0.01)


def test_each_state_keeps_its_own_margin_in_either_order():
    rows = values(run_file(CASES / "low_first.txt").stdout)
    assert rows["phase_margin"] == pytest.approx([59.5, 60.5], abs=0.1)
    assert rows["ugf_ratio"] == pytest.approx([ratio(59.5), ratio(60.5)], rel=0.01)


def test_overdamped_response_is_read_like_any_other():
    # zeta 1.5 leaves no opposite extremum, and the margin is still read from the loop gain
    result = run_file(CASES / "overdamped.txt")
    assert result.returncode == 0, result.stderr
    rows = values(result.stdout)
    assert rows["phase_margin"] == pytest.approx([make_cases.margin(1.5)] * 2, abs=0.1)
    assert rows["ugf_mhz"] == pytest.approx([2.0, 2.0], rel=0.01)


def test_open_loop_has_no_peak_and_fails():
    result = run_file(CASES / "open_loop.txt")
    assert result.returncode != 0
    assert "no peak" in result.stderr
    assert result.stdout == ""


def plateau_width(ratio):
    """Width of the K plateau of a two-pole loop whose integrator has a pole, in closed form.

    -w Im(1/Z) = K w^2 / (w^2 + p^2) - w^2 C, so the plateau depends on ratio = w_n / p alone.
    """
    points = [10 ** (step / 4000) for step in range(-8000, 24000)]
    estimates = [u * u / (u * u + 1) - u * u / ratio**2 for u in points]
    floor = (1 - cmfb_post.K_SPREAD) * max(estimates)
    inside = [u for u, estimate in zip(points, estimates) if estimate >= floor]
    return inside[-1] / inside[0]


def resolution_limit():
    """The ratio w_n / p at which the plateau is exactly K_WIDTH wide."""
    low, high = 10.0, 1e4
    for _ in range(60):
        middle = math.sqrt(low * high)
        if plateau_width(middle) < cmfb_post.K_WIDTH:
            low = middle
        else:
            high = middle
    return middle


def write_leaky(tmp_path, name, zeta, ugf, ratio):
    natural = 2 * math.pi * ugf / make_cases.crossover_factor(zeta)
    return write_two_pole(tmp_path, name, zeta, ugf, natural / ratio)


@pytest.mark.parametrize("reverse", [False, True])
def test_plateau_is_read_around_the_highest_estimate(reverse):
    # a low shoulder of 0.95 and a plateau of 1.0 to 1.004, in either order along frequency
    frequencies = [1e3 * 10 ** (step / 50) for step in range(200)]
    estimates = [0.0] * 20 + [0.95] * 60 + [0.5] * 10 + [1.0] * 30 + [1.004] * 30 + [0.0] * 50
    if reverse:
        estimates.reverse()
    gain, band = cmfb_post.plateau(frequencies, estimates)
    assert gain == 1.004
    assert band[1] / band[0] == pytest.approx(10 ** (59 / 50), rel=0.05)


def test_plateau_reaching_the_last_frequency_fails():
    frequencies = [1e3 * 10 ** (step / 50) for step in range(200)]
    with pytest.raises(cmfb_post.BenchError, match="last frequency"):
        cmfb_post.plateau(frequencies, [0.0] * 100 + [1.0] * 100)


def test_plateau_of_a_loop_that_does_not_oppose_the_step_fails():
    frequencies = [1e3 * 10 ** (step / 50) for step in range(200)]
    with pytest.raises(cmfb_post.BenchError, match="does not oppose"):
        cmfb_post.plateau(frequencies, [-1.0] * 200)


def test_plateau_width_of_a_known_loop(tmp_path):
    result = run_file(write_leaky(tmp_path, "leaky", 0.6, 4.5e6, 400))
    assert result.returncode == 0, result.stderr
    assert values(result.stdout)["k_width"] == pytest.approx([plateau_width(400)] * 2, rel=0.01)


@pytest.mark.parametrize("factor, passes", [(1.03, True), (1 / 1.03, False)])
def test_loop_gain_must_be_an_integrator_over_the_plateau(tmp_path, factor, passes):
    result = run_file(write_leaky(tmp_path, "leaky", 0.6, 4.5e6, factor * resolution_limit()))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "integrator within 1%" in result.stderr


# the lowest crossover found in the operating range, at ss, 3.0 V, 125 C, resistors low on
# the extracted netlist (Studies, Crossings), with a margin of 69.8 degrees and a plateau
# 11.0 wide, which a pole of 2.8 kHz in the integrator gives the two-pole loop
LOWEST_UGF = 1.456e6
LOWEST_UGF_POLE = 2 * math.pi * 2.8e3
LOWEST_UGF_ZETA = make_cases.zeta_for(69.8)

# such a loop settles within the bench's record down to a crossover of 199.5 kHz
SLOWEST_SETTLED_UGF = 199.5e3
BENCH_RECORD = 3e-6


def test_bench_record_is_the_one_of_the_cases():
    assert "tran 2n 3u" in (ROOT / "benches" / "cmfb.sp").read_text()


def test_lowest_crossover_in_range_is_read(tmp_path):
    result = run_file(write_two_pole(tmp_path, "slow", LOWEST_UGF_ZETA, LOWEST_UGF,
                                     LOWEST_UGF_POLE, BENCH_RECORD))
    assert result.returncode == 0, result.stderr
    rows = values(result.stdout)
    assert rows["ugf_mhz"] == pytest.approx([LOWEST_UGF / 1e6] * 2, rel=0.01)
    assert rows["phase_margin"] == pytest.approx([69.8] * 2, abs=0.5)
    assert rows["k_width"] == pytest.approx([11.0] * 2, rel=0.05)


@pytest.mark.parametrize("factor, passes", [(1.03, True), (1 / 1.03, False)])
def test_crossover_just_inside_and_outside_what_the_record_resolves(tmp_path, factor, passes):
    result = run_file(write_two_pole(tmp_path, "slowest", LOWEST_UGF_ZETA,
                                     factor * SLOWEST_SETTLED_UGF, LOWEST_UGF_POLE, BENCH_RECORD))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "not settled" in result.stderr


def synthetic(peak, offset, tail_spread):
    """A settled response: baseline, a step to peak, then a tail that ends at offset."""
    times = [index * 1e-9 for index in range(1000)]
    drives = [0.0 if index < 100 else 1e-5 for index in range(1000)]
    levels = []
    for index in range(1000):
        if index < 100:
            levels.append(0.0)
        elif index < 120:
            levels.append(offset + peak * (index - 100) / 20)
        elif index < 900:
            levels.append(offset + peak * (900 - index) / 780)
        else:
            levels.append(offset + tail_spread * (index % 2))
    return times, levels, drives


@pytest.mark.parametrize("peak, passes", [(1.01e-3, True), (0.99e-3, False)])
def test_peak_must_stand_above_the_final_offset(peak, passes):
    response = synthetic(peak, 1e-3, 0.0)
    if passes:
        cmfb_post.check_response(*response)
    else:
        with pytest.raises(cmfb_post.BenchError, match="no peak"):
            cmfb_post.check_response(*response)


@pytest.mark.parametrize("tail, passes", [(0.0099e-3, True), (0.0101e-3, False)])
def test_response_must_settle_within_the_record(tail, passes):
    # the peak stands 1 mV above the mean of the tail, which is the final level
    response = synthetic(1e-3 + tail / 2, 0.0, tail)
    if passes:
        cmfb_post.check_response(*response)
    else:
        with pytest.raises(cmfb_post.BenchError, match="not settled"):
            cmfb_post.check_response(*response)


def run_edited(tmp_path, edit):
    """Runs the high_first case with its din 1 response passed through edit."""
    lines = (CASES / "pm_60_5").read_text().splitlines()
    # the edits see the columns line first, as ngspice writes it
    comments = [line for line in lines if line.startswith("#")]
    lines = [line for line in lines if not line.startswith("#")]
    (tmp_path / "pm_60_5").write_text("\n".join(comments + edit(lines)) + "\n")
    shutil.copy(CASES / "pm_59_5", tmp_path / "pm_59_5")
    shutil.copy(CASES / "high_first.txt", tmp_path / "run.log")
    result = run_file(tmp_path / "run.log")
    assert result.stdout == ""
    return result


def test_truncated_record_fails(tmp_path):
    result = run_edited(tmp_path, lambda lines: lines[:150])
    assert result.returncode != 0
    assert "not settled" in result.stderr


def test_garbled_number_fails(tmp_path):
    def garble(lines):
        lines[300] = lines[300].replace("e", "x", 1)
        return lines
    result = run_edited(tmp_path, garble)
    assert result.returncode != 0
    assert "unreadable line" in result.stderr


def test_other_columns_fail(tmp_path):
    result = run_edited(tmp_path, lambda lines: [" time v(outp) drive"] + lines[1:])
    assert result.returncode != 0
    assert "columns" in result.stderr


def test_flat_drive_fails(tmp_path):
    result = run_edited(tmp_path, lambda lines: lines[:1] + [
        " ".join(line.split()[:2] + ["0"]) for line in lines[1:]])
    assert result.returncode != 0
    assert "does not step" in result.stderr


def test_missing_state_fails(tmp_path):
    result = run("response din 1 file pm_60_5\n", tmp_path)
    assert result.returncode != 0
    assert "no response for din low" in result.stderr
    assert result.stdout == ""


def test_state_printed_twice_fails(tmp_path):
    log = "response din 1 file pm_60_5\nresponse din 0 file pm_59_5\nresponse din 1 file pm_59_5\n"
    result = run(log, tmp_path)
    assert result.returncode != 0
    assert "printed twice" in result.stderr


def test_garbled_log_line_fails(tmp_path):
    result = run("response din 1 file pm_60_5\nresponse din 0 fle pm_59_5\n", tmp_path)
    assert result.returncode != 0
    assert "unreadable line" in result.stderr
    assert result.stdout == ""


def test_missing_response_file_fails(tmp_path):
    result = run("response din 1 file pm_60_5\nresponse din 0 file pm_59_5\n", tmp_path,
                 files=("pm_60_5",))
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_missing_log_fails(tmp_path):
    result = run_file(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("points, passes", [(99, False), (100, True)])
def test_response_points_either_side_of_the_fewest(tmp_path, points, passes):
    lines = [" time cm drive"] + [f" {index * 2e-9:.6e} 1.25 {1e-5 if index > 10 else 0:.6e}"
                                  for index in range(points)]
    path = tmp_path / "short"
    path.write_text("\n".join(lines) + "\n")
    if passes:
        assert len(cmfb_post.read_response(path)[0]) == 100
    else:
        with pytest.raises(cmfb_post.BenchError, match="only 99 points"):
            cmfb_post.read_response(path)
