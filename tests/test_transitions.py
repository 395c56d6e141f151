import math
import re
import sys

import pytest

from spice import NETLIST, ROOT

sys.path.insert(0, str(ROOT / "studies"))
import corners  # noqa: E402
import transitions  # noqa: E402

BIT = transitions.BIT


def test_prbs7_repeats_every_127_bits_with_64_ones():
    bits = transitions.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    for period in (1, 7, 63):
        assert bits[:127] != bits[period:period + 127]


def test_pattern_starts_with_alternating_lead():
    bits = transitions.pattern(4, 3)
    assert bits[:4] in ([1, 0, 1, 0], [0, 1, 0, 1])
    assert len(bits) == 7


def rows_for(bits, vos, von_before_edge=0.30, current=3.18e-3, nbot=0.9):
    """Samples at 0, mid-bit, 50 ps before each bit's end and at the end, with a 0.30 V static on level."""
    rows = [[0.0, 1.25, 0.3, current, 1.0, 0.30]]
    for index in range(len(bits)):
        mid = (index + 0.5) * BIT
        end = (index + 1) * BIT - 50e-12
        rows.append([mid, vos.get(index, 1.25), 0.3, current, nbot, 0.35])
        rows.append([end, 1.25, 0.3, current, 1.0, von_before_edge])
    rows.append([len(bits) * BIT, 1.25, 0.3, current, 1.0, 0.30])
    return rows


def test_figures_take_peak_to_peak_and_least_drain():
    bits = [1, 0, 1, 1, 0, 0, 1]
    rows = rows_for(bits, {3: 1.31, 5: 1.20}, nbot=0.85)
    result = transitions.figures(rows, bits, lead_bits=2)
    assert result["vos_pp"] == pytest.approx(110)
    assert result["nbot_min"] == pytest.approx(850)
    assert result["von"] == pytest.approx(300)
    assert result["von_kick"] == pytest.approx(50)


@pytest.mark.parametrize("first, second", [(1.31, 1.20), (1.20, 1.31)])
def test_peak_to_peak_in_both_orders(first, second):
    bits = [1, 0, 1, 1, 0, 0, 1]
    result = transitions.figures(rows_for(bits, {3: first, 5: second}), bits, lead_bits=2)
    assert result["vos_pp"] == pytest.approx(110)


@pytest.mark.parametrize("first, second", [(0.82, 0.87), (0.87, 0.82)])
def test_least_drain_in_both_orders(first, second):
    bits = [1, 0, 1, 1, 0, 0, 1]
    rows = rows_for(bits, {})
    # the mid-bit samples of bits 3 and 5
    rows[1 + 2 * 3][4] = first
    rows[1 + 2 * 5][4] = second
    result = transitions.figures(rows, bits, lead_bits=2)
    assert result["nbot_min"] == pytest.approx(820)


@pytest.mark.parametrize("first, second", [(0.38, 0.41), (0.41, 0.38)])
def test_on_level_kick_in_both_orders(first, second):
    bits = [1, 0, 1, 1, 0, 0, 1]
    rows = rows_for(bits, {})
    rows[1 + 2 * 3][5] = first
    rows[1 + 2 * 5][5] = second
    result = transitions.figures(rows, bits, lead_bits=2)
    assert result["von_kick"] == pytest.approx(110)


@pytest.mark.parametrize("late, early", [(0.32, 0.29), (0.29, 0.32)])
def test_on_level_left_before_an_edge_keeps_its_sign(late, early):
    bits = [1, 0, 1, 1, 0, 0, 1]
    rows = rows_for(bits, {})
    # the samples 50 ps before the edges into bits 4 and 6
    rows[2 * 4][5] = early
    rows[2 * 6][5] = late
    result = transitions.figures(rows, bits, lead_bits=2)
    worst = max((early - 0.30, late - 0.30), key=abs)
    assert result["von_left"] == pytest.approx(worst * 1e3)


@pytest.mark.parametrize("high_first", [True, False])
def test_current_deviation_against_the_operating_point(high_first):
    bits = [1, 0, 1, 1, 0]
    rows = rows_for(bits, {})
    high, low = (5, 7) if high_first else (7, 5)
    rows[high][3] = 3.18e-3 * 1.05
    rows[low][3] = 3.18e-3 * 0.97
    result = transitions.figures(rows, bits, lead_bits=1)
    assert result["pmos_current_high"] == pytest.approx(5)
    assert result["pmos_current_low"] == pytest.approx(-3)


def test_run_that_stops_before_the_end_of_its_bits_fails():
    bits = [1, 0, 1, 1]
    with pytest.raises(ValueError, match="before the end of its bits"):
        transitions.figures(rows_for(bits, {})[:-1], bits, lead_bits=1)


def test_run_without_operating_point_fails():
    bits = [1, 0, 1, 1]
    with pytest.raises(ValueError, match="operating point"):
        transitions.figures(rows_for(bits, {})[1:], bits, lead_bits=1)


def data_file(path, rows, names=None):
    lines = [" ".join(names or transitions.COLUMNS)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_data_file_is_read_through_its_column_names(tmp_path):
    rows = [[index * 1e-11] + [index + column / 10 for column in range(10)] for index in range(3)]
    read = transitions.read_data(data_file(tmp_path / "tt.txt", rows), 3)
    assert len(read) == 3
    for row, expected in zip(read, rows):
        assert row == pytest.approx(expected)


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("empty", "does not start with the columns"),
    ("renamed", "does not start with the columns"),
    ("garbled", "unreadable line"),
    ("short", "only 2 points"),
])
def test_a_missing_or_garbled_data_file_fails(tmp_path, case, message):
    rows = [[0.0] + [1.0] * 10, [1e-11] + [1.0] * 10]
    path = tmp_path / "tt.txt"
    if case == "empty":
        path.write_text("")
    elif case == "renamed":
        data_file(path, rows, ["time", "vos", "vod", "isrc", "nbot"] + transitions.COLUMNS[5:])
    elif case == "garbled":
        data_file(path, rows)
        path.write_text(path.read_text() + "2e-11 1.25 0.3 nan? 1 1 1 1 1 1 1\n")
    elif case == "short":
        data_file(path, rows)
    with pytest.raises(ValueError, match=message):
        transitions.read_data(path, 3)


def test_the_deck_bounds_its_transient_by_time_points(tmp_path):
    bits = transitions.pattern(16, 40)
    text = transitions.deck("tt", NETLIST, bits, tmp_path / "tt.txt")
    stop = len(bits) * BIT
    points = math.ceil(corners.POINTS_PER_STEP * stop / 10e-12)
    assert f"stop after {points}\ntran 1e-11 {stop} 0 1e-11\n" in text


def test_a_short_run_gives_every_figure(tmp_path):
    result = transitions.run("tt", tmp_path, 4, 8, NETLIST)
    assert sorted(result) == sorted([
        "vos_pp", "nbot_min", "pmos_current", "pmos_current_low", "pmos_current_high", "von",
        "von_kick", "von_left", "sink_vdsat",
    ])
    assert 2.5 < result["pmos_current"] < 4.0
    assert 250 < result["von"] < 400
    deck = (tmp_path / "tt.sp").read_text()
    assert re.search(r"^\.options itl1=100 itl2=50 itl4=10$", deck, re.M)


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        corners.header("nokit_corner")


def test_corner_with_resistors_and_no_capacitor_section_fails(monkeypatch):
    table = {"res_only": {"name": "res_only", "process": "ss", "vdd": 3.0, "temp": 125,
                          "res": "low"}}
    monkeypatch.setattr(corners, "corners", lambda: table)
    with pytest.raises(FileNotFoundError, match="res_low__cap_typical"):
        corners.header("res_only")


def test_corner_header_takes_supply_and_sections():
    text, corner = corners.header("ss_hot")
    assert corner["vdd"] == 3.0
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp 125" in text
