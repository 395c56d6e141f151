import json
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

import tablecase
from bolvod import corners, kit, lookup, oppoint, rawfile, spec, tables
from bolvod.tables import TableError

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lvds_tx.limits.toml"
TABLES = ROOT / "build" / "tables"
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# between the nodes of every axis; VGS - VT is 0.3 to 0.4 V at both points
HAND_POINTS = {
    NFET: {"l": 1.7, "vsb": 0.3, "vds": 1.23, "vgs": 1.33},
    PFET: {"l": 1.7, "vsb": 0.3, "vds": 1.23, "vgs": 1.43},
}


def operating_point(device, points, workdir):
    return oppoint.single_devices(device, "tt", 27, points, ("id", "gm", "vth"), workdir)


# the built tables

def test_every_device_at_every_locked_and_sizing_corner_has_its_table():
    points = corners.read(LIMITS) + spec.headroom_corners(spec.load(ROOT / "specs" / "lvds_tx.yaml"))
    expected = sorted(tables.file_name(device, point) for device in kit.DEVICES for point in points)
    assert json.loads((TABLES / "index.json").read_text()) == expected
    library = lookup.Library(TABLES, LIMITS)
    for device in kit.DEVICES:
        for point in points:
            table = library.table(device, point)
            assert table.header["temp"] == point.temp
            assert table.header["section"] == point.process
            assert table.header["corner"] == point.name


def test_the_grid_spans_what_sizing_needs():
    axes = tables.GRID.axes()
    assert axes["l"][0] == 0.5 and axes["l"][-1] >= 4.0
    assert axes["vsb"][-1] >= 1.2
    assert axes["vgs"][-1] >= 3.6 and axes["vds"][-1] >= 3.6


SQUARE_LAW_POINTS = {
    NFET: {"l": 2.0, "vsb": 0.0, "vds": 1.5, "vgs": 1.3},
    PFET: {"l": 2.0, "vsb": 0.0, "vds": 1.5, "vgs": 1.5},
}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Both hand-check points of each device, from one operating point a device."""
    found = {}
    for device in (NFET, PFET):
        workdir = tmp_path_factory.mktemp(f"op-{device}")
        found[device] = operating_point(device, [HAND_POINTS[device], SQUARE_LAW_POINTS[device]], workdir)
    return found


@pytest.mark.parametrize("device", [NFET, PFET])
def test_lookup_agrees_with_an_operating_point(device, simulated):
    point = HAND_POINTS[device]
    table = lookup.load(device, "tt", TABLES, LIMITS)
    for figure, quantity in (("ID", "id"), ("GM", "gm")):
        looked_up = table.look_up(figure, point["l"], point["vds"], point["vsb"], vgs=point["vgs"])
        assert looked_up == pytest.approx(simulated[device][0][quantity], rel=0.02), figure


@pytest.mark.parametrize("device", [NFET, PFET])
def test_gm_id_follows_the_square_law_in_strong_inversion(device, simulated):
    point = SQUARE_LAW_POINTS[device]
    overdrive = point["vgs"] - simulated[device][1]["vth"]
    assert 0.25 <= overdrive <= 0.7
    table = lookup.load(device, "tt", TABLES, LIMITS)
    gm_id = table.look_up("GM_ID", point["l"], point["vds"], point["vsb"], vgs=point["vgs"])
    assert gm_id == pytest.approx(2 / overdrive, rel=0.25)


# the sweep

def test_the_deck_places_every_length_side_by_side():
    header = tables.request(PFET, "ss_hot", tables.GRID, LIMITS)
    deck = tables.render(header, tables.GRID, "sweep.raw")
    assert deck.splitlines()[0].startswith("* gm/ID sweep of sky130_fd_pr__pfet_g5v0d10v5")
    assert f".lib {kit.library()} ss" in deck
    assert ".temp 125" in deck
    placed = re.findall(r"^xl\d+ d g 0 b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=(\S+) nf=1$", deck, re.M)
    assert [float(length) for length in placed] == list(tables.GRID.lengths)
    assert "dc vg 0 -3.6 -0.05 vb 0 1.6 0.2" in deck
    assert "foreach drain -0.01 -0.025 -0.05" in deck


@pytest.fixture(scope="module")
def small_sweep(tmp_path_factory):
    """One small sweep of the NMOS at tt, kept with its raw file."""
    workdir = tmp_path_factory.mktemp("small")
    header = tables.request(NFET, "tt", tablecase.SMALL, LIMITS)
    kit.run_ngspice(tables.render(header, tablecase.SMALL, "sweep.raw"), workdir)
    return header, workdir / "sweep.raw"


def test_a_small_sweep_agrees_with_the_full_table_at_shared_nodes(small_sweep):
    header, raw = small_sweep
    arrays = tables.assemble(rawfile.read(raw), header, tablecase.SMALL, raw)
    table = lookup.load(NFET, "tt", TABLES, LIMITS)
    small = tablecase.SMALL.axes()
    for index, (length, bulk, drain, gate) in enumerate([(1.0, 0.2, 0.1, 1.0), (2.0, 0.6, 1.6, 1.8), (1.5, 0.0, 0.4, 0.7)]):
        position = (
            list(small["l"]).index(length), list(small["vsb"]).index(bulk),
            list(small["vds"]).index(drain), int(np.argmin(abs(small["vgs"] - gate))),
        )
        for quantity in ("id", "gm", "gds", "cgg", "vth"):
            full = table.look_up(quantity.upper(), length, drain, bulk, vgs=gate)
            assert arrays[quantity][position] == pytest.approx(full, rel=1e-5), (index, quantity)


def test_a_sweep_with_a_drain_step_missing_fails(small_sweep):
    header, raw = small_sweep
    with pytest.raises(TableError, match="4 drain steps, the grid has 5"):
        tables.assemble(rawfile.read(raw)[:-1], header, tablecase.SMALL, raw)


def test_a_sweep_off_its_grid_fails(small_sweep):
    header, raw = small_sweep
    plots = rawfile.read(raw)
    plots[2]["v(d)"] = plots[2]["v(d)"] + 0.05
    with pytest.raises(TableError, match="drain step 2 was not swept on the grid"):
        tables.assemble(plots, header, tablecase.SMALL, raw)


def test_a_sweep_without_a_quantity_fails(small_sweep):
    header, raw = small_sweep
    plots = rawfile.read(raw)
    del plots[0][f"@m.xl1.msky130_fd_pr__nfet_g5v0d10v5[cgg]"]
    with pytest.raises(TableError, match=r"no vector @m.xl1.msky130_fd_pr__nfet_g5v0d10v5\[cgg\]"):
        tables.assemble(plots, header, tablecase.SMALL, raw)


@pytest.mark.parametrize("quantity, value, message", [
    ("gm", np.nan, "gm is not finite everywhere"),
    ("vth", np.inf, "vth is not finite everywhere"),
    ("id", -1e-12, "id is not positive everywhere"),
    ("id", 0.0, "id is not positive everywhere"),
    ("gds", 0.0, "gds is not positive everywhere"),
    ("id", 1e-30, None),
], ids=["gm nan", "vth infinite", "id negative", "id zero", "gds zero", "id just above zero"])
def test_a_sweep_with_one_bad_value_fails(small_sweep, quantity, value, message):
    header, raw = small_sweep
    plots = rawfile.read(raw)
    # point 7 of drain step 1 is VSB 0 and VGS 0.7 V of the third length
    name = f"@m.xl2.msky130_fd_pr__nfet_g5v0d10v5[{quantity}]"
    (key,) = [key for key in (name, f"i({name})", f"v({name})") if key in plots[1]]
    plots[1][key][7] = value
    if message is None:
        arrays = tables.assemble(plots, header, tablecase.SMALL, raw)
        assert arrays[quantity][2, 0, 1, 7] == value
    else:
        with pytest.raises(TableError, match=message):
            tables.assemble(plots, header, tablecase.SMALL, raw)


def test_a_truncated_raw_file_fails(small_sweep, tmp_path):
    header, raw = small_sweep
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(rawfile.RawError, match="the file ends after fewer"):
        rawfile.read(cut)


# the plot name and flags that ngspice always writes, without which spicelib stops first
DC = b"Plotname: DC transfer characteristic\nFlags: real\n"


@pytest.mark.parametrize("text, message", [
    (b"", "holds no plot"),
    (b"Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n", "without binary data"),
    (b"Title: x\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n" + bytes(8), "without the counts"),
    (b"Title: x\n" + DC + b"No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n" + bytes(16), "2 variables announced, 1 listed"),
    (b"Title: x\ngarbage line\n" + DC + b"No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n" + bytes(8), "garbled header line"),
])
def test_a_garbled_raw_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(text)
    with pytest.raises(rawfile.RawError, match=message):
        rawfile.read(path)


def fake_kit(tmp_path, library_text):
    """A PDK_ROOT whose combined library is replaced, with the kit's own models and init."""
    real = kit.pdk_root() / "sky130A" / "libs.tech"
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "continuous").symlink_to(real / "combined" / "continuous")
    (combined / "sky130.lib.spice").write_text(library_text)
    (tmp_path / "pdk" / "sky130A" / "libs.tech" / "ngspice").mkdir()
    (tmp_path / "pdk" / "sky130A" / "libs.tech" / "ngspice" / "spinit").write_text((real / "ngspice" / "spinit").read_text())
    return tmp_path / "pdk"


def test_a_failed_ngspice_run_leaves_no_table(tmp_path, monkeypatch):
    # the tt section of this library holds no models, so ngspice stops at the first device
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, "* empty\n.lib tt\n.endl tt\n")))
    out = tmp_path / "tables"
    out.mkdir()
    stale = out / tables.file_name(NFET, "tt")
    stale.write_bytes(b"a table of an earlier run")
    with pytest.raises(kit.KitError, match="ngspice failed"):
        tables.build(NFET, "tt", out, tablecase.SMALL, LIMITS)
    assert not stale.exists()
    assert list(out.glob("*.npz")) == []


def test_a_section_that_the_kit_lacks_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "nokit"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(TableError, match="has no section nokit"):
        tables.build(NFET, "odd", tmp_path, tablecase.SMALL, limits)
    assert list(tmp_path.glob("*.npz")) == []


def test_a_small_build_writes_a_table_that_loads(tmp_path):
    path, header = tables.build(PFET, "fs", tmp_path, tablecase.SMALL, LIMITS)
    assert path.name == "pfet_g5v0d10v5-fs.npz"
    table = lookup.Table(path, tables.request(PFET, "fs", tablecase.SMALL, LIMITS))
    assert table.header["ngspice"] == "45"
    assert table.header["rescap"] == "nominal"
    assert (tmp_path / "run" / "pfet_g5v0d10v5-fs" / "deck.sp").is_file()
    assert not (tmp_path / "run" / "pfet_g5v0d10v5-fs" / "sweep.raw").exists()
    with pytest.raises(lookup.TableMismatch, match="another grid"):
        lookup.Table(path, tables.request(PFET, "fs", tables.GRID, LIMITS))


# corners

def test_corners_come_from_the_limits_file_in_its_order():
    names = [corner.name for corner in corners.read(LIMITS)]
    text = LIMITS.read_text()
    assert names == re.findall(r'^name = "(\w+)"\s*$', text.split("[[spec]]")[0], re.M)
    slow = corners.find("ss_hot", LIMITS)
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 3.0, 125, "high", "high")
    assert tables.rescap_note(slow).startswith("res high and cap high not loaded")


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the corners"),
    ("[[corner]\nname = 1", "is not TOML"),
    ('kind = "analog"\n', "lists no"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 3.3\n', "lacks or garbles"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n', "lacks or garbles"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n' * 2, "appears twice"),
])
def test_a_missing_or_garbled_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.read(path)


def test_an_unknown_corner_or_device_fails():
    with pytest.raises(corners.CornerError, match="no corner 'hot'"):
        tables.request(NFET, "hot", tables.GRID, LIMITS)
    with pytest.raises(kit.KitError, match="unknown device 'nokit_fet'"):
        tables.request("nokit_fet", "tt", tables.GRID, LIMITS)


# command line

def bolvod(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "bolvod", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def test_the_lookup_command_prints_figures():
    result = bolvod("lookup", NFET, "tt", "GM_ID", "ID_W", "--l", "2", "--vds", "1.2", "--gm-id", "10")
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert float(figures["GM_ID"]) == pytest.approx(10, rel=1e-5)
    assert 0.5 < float(figures["VGS"]) < 1.5


@pytest.mark.parametrize("arguments, message", [
    (("lookup", NFET, "tt", "ID", "--l", "2", "--vds", "1.2", "--vgs", "1", "--tables", "/nonexistent"), "no table"),
    (("lookup", NFET, "hot", "ID", "--l", "2", "--vds", "1.2", "--vgs", "1"), "no corner 'hot'"),
    (("lookup", NFET, "tt", "ID", "--l", "30", "--vds", "1.2", "--vgs", "1"), "outside the table"),
    (("lookup", NFET, "tt", "GAIN", "--l", "2", "--vds", "1.2", "--vgs", "1"), "unknown figure"),
    (("tables", "--corner", "hot", "--out", "/nonexistent/tables"), "no corner 'hot'"),
])
def test_the_command_line_fails_clearly(arguments, message):
    result = bolvod(*arguments)
    assert result.returncode == 1
    assert message in result.stderr


def test_every_command_says_what_it_reads_and_writes():
    for command in ("tables", "lookup", "plot"):
        result = bolvod(command, "--help")
        assert result.returncode == 0
        assert "Reads" in result.stdout


def test_the_plot_command_draws_one_chart_a_table(tmp_path):
    result = bolvod("plot", "--device", PFET, "--corner", "ss_hot", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    chart = tmp_path / "pfet_g5v0d10v5-ss_hot.png"
    assert chart.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert [path.name for path in tmp_path.iterdir()] == [chart.name]
