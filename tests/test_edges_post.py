import importlib.util
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from spice import run_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "edges"
POST = ROOT / "benches" / "edges_post.py"
DECK = ROOT / "benches" / "edges.sp"

spec = importlib.util.spec_from_file_location("edges_post", POST)
edges_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(edges_post)

# differential time constant at tt: 50 ohm x (2 pF + 0.13 pF of the output's own) = 107 ps,
# so 20 to 80% takes 1.39 tau = 148 ps, plus about 100 ps while the switches steer the current
# (the input and pre-driver edges): 250 ps, held to 125 to 500 ps to catch a factor of 2
ESTIMATE_PS = 250


def limit(row):
    limits = tomllib.loads((ROOT / "signoff" / "lvds_tx.limits.toml").read_text())
    (found,) = [entry for entry in limits["spec"] if entry["name"] == row]
    return found["max"]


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


def fails(result):
    return result.returncode != 0 and result.stdout == "" and "edges_post:" in result.stderr


def tt_text():
    return (CASES / "tt.txt").read_text()


def test_edges_at_tt():
    result = run_file(CASES / "tt.txt")
    assert result.returncode == 0
    rows = values(result.stdout)
    assert rows["rise"] == pytest.approx([258.9, 258.8], abs=0.05)
    assert rows["fall"] == pytest.approx([206.2, 206.0], abs=0.05)
    assert rows["low"] == pytest.approx([-317.5, -317.5, -317.4], abs=0.05)
    assert rows["high"] == pytest.approx([316.6, 316.5], abs=0.05)


def test_rise_just_under_the_limit():
    rows = values(run_file(CASES / "rise_under.txt").stdout)
    assert rows["rise"] == pytest.approx([399.9, 399.9], abs=0.05)
    assert max(rows["rise"]) <= limit("rise")


def test_rise_just_over_the_limit():
    rows = values(run_file(CASES / "rise_over.txt").stdout)
    assert rows["rise"] == pytest.approx([399.9, 400.1], abs=0.05)
    assert max(rows["rise"]) > limit("rise")
    assert max(rows["fall"]) <= limit("fall")


@pytest.mark.parametrize(
    "case, rises, falls",
    [
        ("unequal_slow_first.txt", [350, 150], [300, 120]),
        ("unequal_fast_first.txt", [150, 350], [120, 300]),
    ],
)
def test_every_edge_printed_in_order(case, rises, falls):
    result = run_file(CASES / case)
    assert result.returncode == 0
    rows = values(result.stdout)
    assert rows["rise"] == pytest.approx(rises, abs=0.05)
    assert rows["fall"] == pytest.approx(falls, abs=0.05)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:4] == ["rise", "fall", "rise", "fall"]


def test_stuck_output_fails():
    result = run_file(CASES / "stuck.txt")
    assert fails(result)
    assert "under the 100 mV" in result.stderr


@pytest.mark.parametrize("level, passes", [(0.045, False), (0.055, True)])
def test_swing_just_either_side_of_the_floor(tmp_path, level, passes):
    text = (CASES / "small_swing.txt").read_text().replace("0.045", str(level))
    result = run(text, tmp_path)
    if passes:
        assert result.returncode == 0
        assert values(result.stdout)["high"] == pytest.approx([55, 55])
    else:
        assert fails(result)


def test_inverted_output_fails(tmp_path):
    text = re.sub(r"diff (-?)", lambda match: "diff " + ("" if match[1] else "-"), tt_text())
    assert "diff 0.317453" in text
    assert fails(run(text, tmp_path))


def test_edge_kind_against_the_data_fails(tmp_path):
    text = tt_text().replace("edge bit 4 rise", "edge bit 4 fall")
    result = run(text, tmp_path)
    assert fails(result)
    assert "din 0 to 1" in result.stderr


def test_crossings_out_of_order_fail(tmp_path):
    text = tt_text().replace("t20 5.05898E-08 t80 5.0796E-08", "t20 5.0796E-08 t80 5.05898E-08")
    result = run(text, tmp_path)
    assert fails(result)
    assert "80% before 20%" in result.stderr


@pytest.mark.parametrize(
    "old, new",
    [
        ("t80 6.08199E-08", "t80 6.O8199E-08"),
        ("diff 0.316515", "diff 0.31x515"),
        ("t20 4.05611E-08", "t20 nan"),
        ("din 1 diff 0.316593", "din 1 diff"),
        ("diff 0.316515", "diff $&level"),
        ("edge bit 7 fall", "edge bit 7 falls"),
    ],
    ids=["time", "level", "not finite", "empty measure", "unset measure", "kind"],
)
def test_garbled_line_fails(tmp_path, old, new):
    text = tt_text()
    assert old in text
    assert fails(run(text.replace(old, new), tmp_path))


@pytest.mark.parametrize(
    "prefix",
    [
        "settled bit 3",
        "settled bit 5",
        "settled bit 7",
        "edge bit 4",
        "edge bit 7",
    ],
)
def test_missing_line_fails(tmp_path, prefix):
    lines = tt_text().splitlines()
    kept = [line for line in lines if not line.startswith(prefix)]
    assert len(kept) == len(lines) - 1
    assert fails(run("\n".join(kept) + "\n", tmp_path))


@pytest.mark.parametrize("bits, missing", [((3, 4), "fall 0"), ((4, 5), "rise 0")])
def test_missing_edge_kind_fails(tmp_path, bits, missing):
    # a single edge is the only log with one kind whose levels and edges still agree
    first, second = bits
    kept = [
        line for line in tt_text().splitlines()
        if line.startswith((f"settled bit {first}", f"settled bit {second}", f"edge bit {second}"))
    ]
    assert len(kept) == 3
    result = run("\n".join(kept) + "\n", tmp_path)
    assert fails(result)
    assert missing in result.stderr


def test_line_printed_twice_fails(tmp_path):
    text = tt_text()
    for line in ("settled bit 4 din 1 diff 0.316593", "edge bit 6 rise t20 6.05611E-08 t80 6.08199E-08"):
        assert line in text
        assert fails(run(text + line + "\n", tmp_path))


def test_empty_and_missing_log_fail(tmp_path):
    assert fails(run("", tmp_path))
    assert fails(run_file(tmp_path / "absent.log"))


def test_deck_at_tt_against_hand_estimate(tmp_path):
    output = run_bench(DECK, "tt", tmp_path)
    rows = edges_post.figures(*edges_post.read_log(output))
    times = [(name, value) for name, value in rows if name in ("rise", "fall")]
    assert sorted(name for name, _ in times) == ["fall", "fall", "rise", "rise"]
    for name, value in times:
        assert ESTIMATE_PS / 2 < value < ESTIMATE_PS * 2, f"{name} {value:.1f} ps"
