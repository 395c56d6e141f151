import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dc"
POST = ROOT / "benches" / "dc_post.py"

spec = importlib.util.spec_from_file_location("dc_post", POST)
dc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_post)


def log(levels):
    lines = []
    for (din, start), (outp, outn, rtop) in levels.items():
        lines.append(
            f"settled din {din} start {start} outp {outp} outn {outn} rtop {rtop} vref 1.25"
        )
    return "\n".join(lines) + "\n"


def settled(high0, high1, low0, low1):
    return {(1, 0): high0, (1, 1): high1, (0, 0): low0, (0, 1): low1}


def run_file(path):
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


def run(text, tmp_path):
    path = tmp_path / "run.log"
    path.write_text(text)
    return run_file(path)


def values(stdout):
    rows = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        rows.setdefault(name, []).append(float(value))
    return rows


def test_levels_at_tt():
    rows = values(run_file(CASES / "tt.txt").stdout)
    assert rows["vod"] == pytest.approx([334.28] * 4)
    assert rows["vos"] == pytest.approx([1248.47] * 4)
    assert rows["delta_vod"] == [0.0]
    assert rows["delta_vos"] == [0.0]
    assert rows["start_spread"] == [0.0]
    assert rows["vref_error"] == pytest.approx([2.22])


def test_vod_is_a_magnitude_and_deltas_are_signed(tmp_path):
    text = log(settled((1.45, 1.10, 1.25), (1.45, 1.10, 1.25),
                       (1.11, 1.41, 1.25), (1.11, 1.41, 1.25)))
    rows = values(run(text, tmp_path).stdout)
    assert rows["vod"] == pytest.approx([350, 350, 300, 300])
    assert rows["delta_vod"] == pytest.approx([50])
    assert rows["delta_vos"] == pytest.approx([275 - 260])

    swapped = log(settled((1.11, 1.41, 1.25), (1.11, 1.41, 1.25),
                          (1.45, 1.10, 1.25), (1.45, 1.10, 1.25)))
    rows = values(run(swapped, tmp_path).stdout)
    assert rows["delta_vod"] == pytest.approx([-50])
    assert rows["delta_vos"] == pytest.approx([260 - 275])


def test_vod_and_vos_printed_from_each_start(tmp_path):
    # a loop that latches from the start at VDD must show in vod and vos themselves
    text = log(settled((1.42, 1.08, 1.25), (3.20, 3.19, 1.25),
                       (1.08, 1.42, 1.25), (1.08, 1.42, 1.25)))
    rows = values(run(text, tmp_path).stdout)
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
    rows = values(run(log(levels), tmp_path).stdout)
    # vod moves 20 mV and vos 10 mV in the state with the larger spread
    assert rows["start_spread"] == pytest.approx([20])


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_vref_error_keeps_the_largest_magnitude_and_its_sign(tmp_path, order):
    small, large = 1.248, 1.262
    first, second = (small, large) if order == "small first" else (large, small)
    levels = settled((1.42, 1.08, first), (1.42, 1.08, first),
                     (1.08, 1.42, second), (1.08, 1.42, second))
    rows = values(run(log(levels), tmp_path).stdout)
    assert rows["vref_error"] == pytest.approx([-12])


def test_missing_state_fails(tmp_path):
    text = "\n".join((CASES / "tt.txt").read_text().splitlines()[:-1]) + "\n"
    result = run(text, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_number_fails(tmp_path):
    text = (CASES / "tt.txt").read_text().replace("outn 1.08133", "outn 1.0x133", 1)
    result = run(text, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_failed_measure_fails(tmp_path):
    # ngspice leaves the variable name in place when a measure fails
    text = (CASES / "tt.txt").read_text().replace("outp 1.41561", "outp $&vp", 1)
    assert run(text, tmp_path).returncode != 0


def test_state_printed_twice_fails(tmp_path):
    text = (CASES / "tt.txt").read_text()
    text += text.splitlines()[2] + "\n"
    assert run(text, tmp_path).returncode != 0


def test_missing_log_fails(tmp_path):
    result = run_file(tmp_path / "absent.log")
    assert result.returncode != 0
    assert result.stdout == ""
