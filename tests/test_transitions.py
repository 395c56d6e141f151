import sys

import pytest

from spice import ROOT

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
    """Samples at 0, mid-bit and 50 ps before each bit's end, from a 0.30 V static on level."""
    rows = [[0.0, 1.25, 0.3, current, 1.0, 0.30]]
    for index in range(len(bits)):
        mid = (index + 0.5) * BIT
        end = (index + 1) * BIT - 50e-12
        rows.append([mid, vos.get(index, 1.25), 0.3, current, nbot, 0.35])
        rows.append([end, 1.25, 0.3, current, 1.0, von_before_edge])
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


def test_current_deviation_against_the_operating_point():
    bits = [1, 0, 1, 1, 0]
    rows = rows_for(bits, {})
    rows[5][3] = 3.18e-3 * 1.05
    rows[7][3] = 3.18e-3 * 0.97
    result = transitions.figures(rows, bits, lead_bits=1)
    assert result["pmos_current_high"] == pytest.approx(5)
    assert result["pmos_current_low"] == pytest.approx(-3)


def test_run_that_stops_before_the_data_fails():
    bits = [1, 0, 1, 1]
    rows = rows_for(bits, {})[:3]
    with pytest.raises(ValueError):
        transitions.figures(rows, bits, lead_bits=3)


def test_run_without_operating_point_fails():
    bits = [1, 0, 1, 1]
    with pytest.raises(ValueError):
        transitions.figures(rows_for(bits, {})[1:], bits, lead_bits=1)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("0 1.25 0 0.3\n1e-9 1.25 1e-9 nan?\n")
    with pytest.raises(ValueError):
        transitions.read_data(path)
    path.write_text("")
    with pytest.raises(ValueError):
        transitions.read_data(path)


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        corners.header("nokit_corner")


def test_corner_header_takes_supply_and_sections():
    text, corner = corners.header("ss_hot")
    assert corner["vdd"] == 3.0
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp 125" in text
