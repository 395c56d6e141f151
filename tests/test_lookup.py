import json
import math
import pathlib
import shutil

import numpy as np
import pytest

import tablecase
from bolvod import lookup, tables
from bolvod.tables import TableError

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lvds_tx.limits.toml"
TABLES = ROOT / "build" / "tables"
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


@pytest.fixture(scope="module")
def library():
    return lookup.Library(TABLES, LIMITS)


@pytest.fixture
def small(tmp_path):
    header = tables.request(NFET, "tt", tablecase.SMALL, LIMITS)
    path = tmp_path / tables.file_name(NFET, "tt")
    tablecase.write(path, header, tablecase.square_law(tablecase.SMALL))
    return path, header


def small_table(path, header):
    return lookup.Table(path, header)


# edges of the grid

@pytest.mark.parametrize("axis, low, high", [
    ("l", 0.5, 20.0), ("vds", 0.01, 3.6), ("vsb", 0.0, 1.6), ("vgs", 0.0, 3.6),
])
def test_a_point_just_outside_the_grid_fails(library, axis, low, high):
    table = library.table(NFET, "tt")
    point = {"l": 2.0, "vds": 1.2, "vsb": 0.2, "vgs": 1.2}
    for edge in (low, high):
        inside = dict(point, **{axis: edge})
        assert table.look_up("ID", inside["l"], inside["vds"], inside["vsb"], vgs=inside["vgs"]) > 0
    for outside_value in (low - 0.001, high + 0.001):
        outside = dict(point, **{axis: outside_value})
        with pytest.raises(lookup.OutOfGrid, match="outside the table"):
            table.look_up("ID", outside["l"], outside["vds"], outside["vsb"], vgs=outside["vgs"])


def test_a_vgs_array_with_one_point_outside_fails(library):
    table = library.table(PFET, "tt")
    with pytest.raises(lookup.OutOfGrid, match="VGS = 3.7"):
        table.look_up("ID", 2.0, 1.2, 0.0, vgs=np.array([1.0, 3.7]))


# corners

def test_unequal_corners_in_both_orders_give_their_own_values():
    point = (2.0, 1.2, 0.2)
    first = lookup.Library(TABLES, LIMITS)
    slow_first = first.table(NFET, "ss_hot").look_up("ID", *point, vgs=2.0)
    typical_second = first.table(NFET, "tt").look_up("ID", *point, vgs=2.0)
    second = lookup.Library(TABLES, LIMITS)
    typical_first = second.table(NFET, "tt").look_up("ID", *point, vgs=2.0)
    slow_second = second.table(NFET, "ss_hot").look_up("ID", *point, vgs=2.0)
    assert slow_first == slow_second
    assert typical_first == typical_second
    assert slow_first < 0.8 * typical_first
    assert first.table(NFET, "ss_hot").header["temp"] == 125
    assert first.table(NFET, "tt").header["temp"] == 27


@pytest.mark.parametrize("device", [NFET, PFET])
def test_slow_hot_and_fast_cold_corners_order_the_current(library, device):
    current = {
        corner: library.table(device, corner).look_up("ID", 2.0, 1.5, 0.0, vgs=2.0)
        for corner in ("ss_hot", "tt", "ff_cold")
    }
    assert current["ss_hot"] < current["tt"] < current["ff_cold"]


def test_the_skewed_corners_move_the_two_devices_apart(library):
    # in the kit's sf section the 5 V NMOS is the faster device and the PMOS the slower
    ratio = {
        device: library.table(device, "sf").look_up("ID", 2.0, 1.5, 0.0, vgs=2.0)
        / library.table(device, "fs").look_up("ID", 2.0, 1.5, 0.0, vgs=2.0)
        for device in (NFET, PFET)
    }
    assert ratio[NFET] > 1.1
    assert ratio[PFET] < 0.8


# files

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table"):
        lookup.Library(tmp_path, LIMITS).table(NFET, "tt")


def test_a_garbled_table_fails(tmp_path):
    (tmp_path / tables.file_name(NFET, "tt")).write_bytes(b"PK\x03\x04 not a table" * 40)
    with pytest.raises(TableError, match="cannot read"):
        lookup.Library(tmp_path, LIMITS).table(NFET, "tt")


def test_a_truncated_table_fails(tmp_path):
    source = (TABLES / tables.file_name(PFET, "tt")).read_bytes()
    (tmp_path / tables.file_name(PFET, "tt")).write_bytes(source[: len(source) // 2])
    with pytest.raises(TableError, match="cannot read"):
        lookup.Library(tmp_path, LIMITS).table(PFET, "tt")


def test_a_table_of_another_corner_fails(tmp_path):
    shutil.copy(TABLES / tables.file_name(NFET, "ss_hot"), tmp_path / tables.file_name(NFET, "tt"))
    with pytest.raises(lookup.TableMismatch, match="section 'ss', not 'tt'"):
        lookup.Library(tmp_path, LIMITS).table(NFET, "tt")


def test_a_table_of_the_other_device_fails(tmp_path):
    shutil.copy(TABLES / tables.file_name(PFET, "tt"), tmp_path / tables.file_name(NFET, "tt"))
    with pytest.raises(lookup.TableMismatch, match="device 'pfet_g5v0d10v5', not 'nfet_g5v0d10v5'"):
        lookup.Library(tmp_path, LIMITS).table(NFET, "tt")


@pytest.mark.parametrize("key, value, shown", [
    ("library", "/elsewhere/nokit/sky130.lib.spice", "library"),
    ("temp", 27.5, "temp"),
    ("corner", "ss_hot", "corner"),
    ("finger_width", 5.05, "finger_width"),
    ("format", "bolvod gm/ID table 0", "format"),
])
def test_a_header_that_differs_from_the_request_fails(small, key, value, shown):
    path, header = small
    tablecase.write(path, header, tablecase.square_law(tablecase.SMALL), **{key: value})
    with pytest.raises(lookup.TableMismatch, match=f"has {shown} "):
        small_table(path, header)


def test_a_table_of_another_grid_fails(small):
    path, header = small
    grid = json.loads(json.dumps(header["grid"]))
    grid["vds"][-1] = 1.7
    tablecase.write(path, header, tablecase.square_law(tablecase.SMALL), grid=grid)
    with pytest.raises(lookup.TableMismatch, match="has grid another grid"):
        small_table(path, header)


def short_gm(arrays):
    arrays["gm"] = arrays["gm"][:, :, :, :-1]


def negative_current(arrays):
    arrays["id"][0, 0, 0, 0] = -1e-12


def infinite_gate_capacitance(arrays):
    arrays["cgg"][1, 2, 3, 4] = np.inf


def no_saturation_voltage(arrays):
    del arrays["vdsat"]


@pytest.mark.parametrize("spoil, message", [
    (short_gm, "gm does not fill the grid"),
    (negative_current, "id is not positive"),
    (infinite_gate_capacitance, "cgg does not fill the grid"),
    (no_saturation_voltage, "cannot read"),
])
def test_a_table_with_a_bad_array_fails(small, spoil, message):
    path, header = small
    arrays = tablecase.square_law(tablecase.SMALL)
    spoil(arrays)
    tablecase.write(path, header, arrays)
    with pytest.raises(TableError, match=message):
        small_table(path, header)


# interpolation

def test_nodes_are_returned_exactly(small):
    table = small_table(*small)
    arrays = tablecase.square_law(tablecase.SMALL)
    expected = float(np.float32(arrays["id"][2, 1, 3, 12]))
    assert table.look_up("ID", 1.5, 0.8, 0.2, vgs=1.2) == pytest.approx(expected, rel=1e-9)


def test_between_nodes_follows_the_square_law(small):
    table = small_table(*small)
    length, drain, bulk, gate = 1.37, 0.55, 0.33, 1.23
    threshold = 0.7 + 0.4 * (math.sqrt(0.7 + bulk) - math.sqrt(0.7))
    slope = 1.4 * 0.0259
    overdrive = 2 * slope * math.log1p(math.exp((gate - threshold) / (2 * slope)))
    current = 50e-6 / length * overdrive**2 * (1 + 0.05 * drain)
    assert table.look_up("ID", length, drain, bulk, vgs=gate) == pytest.approx(current, rel=0.005)
    assert table.look_up("VTH", length, drain, bulk, vgs=gate) == pytest.approx(threshold, abs=0.002)


def test_derived_figures(small):
    table = small_table(*small)
    point = (1.37, 0.55, 0.33)
    base = {name: table.look_up(name, *point, vgs=1.23) for name in ("ID", "GM", "GDS", "CGG")}
    assert table.look_up("ID_W", *point, vgs=1.23) == pytest.approx(base["ID"] / 5.0)
    assert table.look_up("GM_ID", *point, vgs=1.23) == pytest.approx(base["GM"] / base["ID"])
    assert table.look_up("GM_GDS", *point, vgs=1.23) == pytest.approx(base["GM"] / base["GDS"])
    assert table.look_up("FT", *point, vgs=1.23) == pytest.approx(base["GM"] / (2 * math.pi * base["CGG"]))
    assert table.look_up("CGG_W", *point, vgs=1.23) == pytest.approx(base["CGG"] / 5.0)
    with pytest.raises(KeyError, match="unknown figure"):
        table.look_up("GAIN", *point, vgs=1.23)


def test_a_length_is_interpolated_inside_its_model_bin(library):
    table = library.table(NFET, "tt")
    bins = table.header["length_bins"]
    assert 1.0 in bins and 2.0 in bins
    assert list(table.axes["l"][lookup._length_window(table.axes["l"], bins, 1.1)]) == [1.0, 1.25, 1.5, 2.0]
    nodes = table.axes["l"][lookup._length_window(table.axes["l"], bins, 0.95)]
    assert list(nodes) == [0.8, 0.9, 1.0]


# inverse lookups

@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("target", [4.0, 10.0, 15.0])
def test_vgs_for_a_gm_id_returns_that_gm_id(library, device, target):
    table = library.table(device, "tt")
    gate = table.vgs(2.0, 1.2, 0.3, gm_id=target)
    assert table.look_up("GM_ID", 2.0, 1.2, 0.3, vgs=gate) == pytest.approx(target, rel=1e-6)
    assert table.look_up("GM_ID", 2.0, 1.2, 0.3, gm_id=target) == pytest.approx(target, rel=1e-6)


def test_vgs_is_a_figure_of_its_own(library):
    table = library.table(PFET, "ff_cold")
    assert table.look_up("VGS", 1.0, 1.5, 0.2, gm_id=9.0) == pytest.approx(table.vgs(1.0, 1.5, 0.2, gm_id=9.0))
    assert table.look_up("VGS", 1.0, 1.5, 0.2, vgs=1.1) == 1.1
    with pytest.raises(lookup.OutOfGrid):
        table.look_up("VGS", 1.0, 1.5, 0.2, vgs=3.7)


def test_a_higher_gm_id_needs_a_lower_vgs(library):
    table = library.table(NFET, "tt")
    assert table.vgs(2.0, 1.2, 0.0, gm_id=12) < table.vgs(2.0, 1.2, 0.0, gm_id=6)


def test_gm_id_beyond_the_strong_inversion_branch_fails(library):
    table = library.table(NFET, "tt")
    with pytest.raises(lookup.OutOfGrid, match="is above"):
        table.vgs(2.0, 1.2, 0.0, gm_id=40)
    with pytest.raises(lookup.OutOfGrid, match="below the least"):
        table.vgs(2.0, 1.2, 0.0, gm_id=0.1)
    with pytest.raises(ValueError, match="not positive"):
        table.vgs(2.0, 1.2, 0.0, gm_id=0)


def test_vgs_for_a_current_density(library):
    table = library.table(PFET, "tt")
    gate = table.vgs(1.0, 1.0, 0.0, id_w=2e-6)
    assert table.look_up("ID_W", 1.0, 1.0, 0.0, vgs=gate) == pytest.approx(2e-6, rel=1e-6)
    with pytest.raises(lookup.OutOfGrid):
        table.vgs(1.0, 1.0, 0.0, id_w=1.0)


def test_width_carries_the_current(library):
    table = library.table(NFET, "tt")
    width = table.width(100e-6, 10.0, 2.0, 1.2)
    assert width * table.look_up("ID_W", 2.0, 1.2, gm_id=10.0) == pytest.approx(100e-6, rel=1e-6)
    assert table.width(200e-6, 10.0, 2.0, 1.2) == pytest.approx(2 * width)


def test_a_bias_is_given_once(library):
    table = library.table(NFET, "tt")
    with pytest.raises(ValueError, match="either"):
        table.look_up("ID", 2.0, 1.2, 0.0)
    with pytest.raises(ValueError, match="either"):
        table.look_up("ID", 2.0, 1.2, 0.0, vgs=1.0, gm_id=10)
