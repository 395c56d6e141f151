import pathlib
import re
import subprocess
import sys

import pytest

from spice import load_module, run_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "edges"
POST = ROOT / "benches" / "edges_post.py"
DECK = ROOT / "benches" / "edges.sp"

edges_post = load_module("edges_post", POST)

# Each side is 50 ohm of the load on 2 pF and 0.25 pF of the bridge (ac at 1 GHz, schematic at
# tt), so tau = 112 ps and the pole alone gives 1.39 tau = 156 ps from 20 to 80%. The bridge
# current turns over in 145 ps (10 to 90%) on a rise, where MP1 and MN2 take it, and in 118 ps on
# a fall, where MP2 and MN1 do (probes in the switch sources, schematic at tt). A ramp's 20-80
# time is 0.75 of its 10-90 time, and taking it in quadrature with the pole's gives
# sqrt(156^2 + 109^2) = 190 ps and sqrt(156^2 + 89^2) = 180 ps.
ESTIMATE_PS = {"rise": 190, "fall": 180}
# +-25% leaves a reading doubled or halved outside. The two estimates lie 6% apart, inside the
# band, so a rise and fall swapped by the post script would still pass here.
BAND = 0.25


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


def edit_line(text, prefix, change):
    """text with the one line that starts with prefix passed through change."""
    lines = text.splitlines()
    (index,) = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    lines[index] = change(lines[index])
    return "\n".join(lines) + "\n"


def test_edges_at_tt():
    result = run_file(CASES / "tt.txt")
    assert result.returncode == 0, result.stderr
    rows = values(result.stdout)
    assert rows["rise"] == pytest.approx([188.5, 188.3], abs=0.05)
    assert rows["fall"] == pytest.approx([190.5, 190.5], abs=0.05)
    assert rows["low"] == pytest.approx([-323.4, -323.4, -323.4], abs=0.05)
    assert rows["high"] == pytest.approx([323.4, 323.4], abs=0.05)


def test_edge_times_printed_to_a_tenth_of_a_ps():
    result = run_file(CASES / "near_400.txt")
    assert result.returncode == 0, result.stderr
    rows = values(result.stdout)
    assert rows["rise"] == pytest.approx([399.9, 400.1], abs=0.01)
    assert rows["fall"] == pytest.approx([250.0, 250.0], abs=0.01)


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
    text = re.sub(r"^(settled bit \d din \d diff )(-?)", lambda match: match[1] + ("" if match[2] else "-"),
                  tt_text(), flags=re.M)
    assert "bit 3 din 0 diff 0.3" in text and "bit 4 din 1 diff -0.3" in text
    assert fails(run(text, tmp_path))


def test_edge_kind_against_the_data_fails(tmp_path):
    text = tt_text().replace("edge bit 4 rise", "edge bit 4 fall")
    result = run(text, tmp_path)
    assert fails(result)
    assert "din 0 to 1" in result.stderr


def test_crossings_out_of_order_fail(tmp_path):
    swap = lambda line: re.sub(r"t20 (\S+) t80 (\S+)", r"t20 \2 t80 \1", line)
    result = run(edit_line(tt_text(), "edge bit 5", swap), tmp_path)
    assert fails(result)
    assert "80% before 20%" in result.stderr


@pytest.mark.parametrize(
    "prefix, change",
    [
        ("edge bit 6", lambda line: re.sub(r"t80 (\d)\.", r"t80 \1.O", line)),
        ("settled bit 6", lambda line: line.replace(" diff 0.", " diff 0.x")),
        ("edge bit 4", lambda line: re.sub(r"t20 \S+", "t20 nan", line)),
        ("settled bit 4", lambda line: line.split(" diff ")[0] + " diff"),
        ("settled bit 6", lambda line: line.split(" diff ")[0] + " diff $&level"),
        ("edge bit 7", lambda line: line.replace(" fall ", " falls ")),
    ],
    ids=["time", "level", "not finite", "empty measure", "unset measure", "kind"],
)
def test_garbled_line_fails(tmp_path, prefix, change):
    text = tt_text()
    edited = edit_line(text, prefix, change)
    assert edited != text
    assert fails(run(edited, tmp_path))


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


def bits_of_tt(first, last):
    """The tt log cut to the settled levels of bits first to last and the edges between them."""
    kept = [
        line for line in tt_text().splitlines()
        if re.match(r"(settled|edge) bit (\d+) ", line)
        and first <= int(line.split()[2]) <= last
        and not (line.startswith("edge") and int(line.split()[2]) == first)
    ]
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("bits, missing", [((3, 4), "fall 0"), ((4, 5), "rise 0")])
def test_missing_edge_kind_fails(tmp_path, bits, missing):
    # a single edge is the only log with one kind whose levels and edges still agree
    text = bits_of_tt(*bits)
    assert len(text.splitlines()) == 3
    result = run(text, tmp_path)
    assert fails(result)
    assert missing in result.stderr


@pytest.mark.parametrize(
    "bits, found",
    [((4, 7), "rise 1, fall 2"), ((3, 6), "rise 2, fall 1"), ((3, 7), None)],
    ids=["one rise", "one fall", "two of each"],
)
def test_edge_count_either_side_of_the_minimum(tmp_path, bits, found):
    assert edges_post.MIN_EDGES == 2
    result = run(bits_of_tt(*bits), tmp_path)
    if found is None:
        assert result.returncode == 0, result.stderr
        rows = values(result.stdout)
        assert len(rows["rise"]) == 2 and len(rows["fall"]) == 2
    else:
        assert fails(result)
        assert f"edges found: {found}, at least 2 of each" in result.stderr


def test_line_printed_twice_fails(tmp_path):
    text = tt_text()
    for prefix in ("settled bit 4", "edge bit 6"):
        (line,) = [line for line in text.splitlines() if line.startswith(prefix)]
        assert fails(run(text + line + "\n", tmp_path))


def test_empty_and_missing_log_fail(tmp_path):
    assert fails(run("", tmp_path))
    assert fails(run_file(tmp_path / "absent.log"))


def test_hand_estimate_band_leaves_a_factor_of_2():
    assert (1 + BAND) / (1 - BAND) < 2


def test_deck_at_tt_against_hand_estimate(tmp_path):
    output = run_bench(DECK, "tt", tmp_path)
    rows = edges_post.figures(*edges_post.read_log(output))
    times = [(name, value) for name, value in rows if name in ESTIMATE_PS]
    assert [name for name, _ in times] == ["rise", "fall", "rise", "fall"]
    for name, value in times:
        estimate = ESTIMATE_PS[name]
        assert estimate * (1 - BAND) < value < estimate * (1 + BAND), f"{name} {value:.1f} ps"
