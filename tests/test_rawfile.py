import re

import numpy as np
import pytest

from bolvod import rawfile


def header(names, points, flags="real", count=None):
    lines = [
        "Title: * raw reader check",
        "Command: ngspice-45",
        "Plotname: DC transfer characteristic",
        f"Flags: {flags}",
        f"No. Variables: {len(names) if count is None else count}",
        f"No. Points: {points}",
        "Variables:",
        *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)),
        "Binary:",
    ]
    return ("\n".join(lines) + "\n").encode()


def plot(vectors):
    names = list(vectors)
    values = np.column_stack([vectors[name] for name in names]).astype("<f8")
    return header(names, len(values)) + values.tobytes()


def write(tmp_path, content):
    path = tmp_path / "check.raw"
    path.write_bytes(content)
    return path


FIRST = {"v(v-sweep)": [0.0, 0.5, 1.0], "V(D)": [0.1, 0.1, 0.1], "@m.xl0.m1[gm]": [1e-6, 2e-5, 3e-4]}
SECOND = {"v(v-sweep)": [0.0, 0.5, 1.0], "V(D)": [0.2, 0.2, 0.2], "@m.xl0.m1[gm]": [2e-6, 4e-5, 6e-4]}


# reading

def test_plots_come_back_in_file_order_with_lower_case_names(tmp_path):
    plots = rawfile.read(write(tmp_path, plot(FIRST) + plot(SECOND)))
    assert len(plots) == 2
    for found, written in zip(plots, (FIRST, SECOND)):
        assert list(found) == [name.lower() for name in written]
        for name, values in written.items():
            assert found[name.lower()].dtype == np.float64
            assert np.array_equal(found[name.lower()], values)


def test_a_read_vector_can_be_changed_in_place(tmp_path):
    plots = rawfile.read(write(tmp_path, plot(FIRST) + plot(SECOND)))
    plots[0]["v(d)"][1] = 7.0
    assert plots[0]["v(d)"].tolist() == [0.1, 7.0, 0.1]
    assert plots[1]["v(d)"].tolist() == [0.2, 0.2, 0.2]


# refusals that spicelib would pass

def test_complex_data_fails(tmp_path):
    content = header(["frequency", "v(d)"], 1, flags="complex") + bytes(32)
    with pytest.raises(rawfile.RawError, match="complex data, a dc sweep was expected"):
        rawfile.read(write(tmp_path, content))


@pytest.mark.parametrize("names", [["v(d)", "v(d)"], ["v(d)", "V(D)"]], ids=["same case", "other case"])
def test_a_vector_name_twice_fails(tmp_path, names):
    content = header(["v(v-sweep)", *names], 1) + bytes(24)
    with pytest.raises(rawfile.RawError, match="a vector name appears twice"):
        rawfile.read(write(tmp_path, content))


def test_a_file_cut_inside_a_later_header_fails(tmp_path):
    second = plot(SECOND)
    path = write(tmp_path, plot(FIRST) + second[: second.index(b"Variables:")])
    with pytest.raises(rawfile.RawError, match=re.escape(f"{path}: a plot without binary data at byte {len(plot(FIRST))}")):
        rawfile.read(path)


@pytest.mark.parametrize("tail", [b"\n" * 5, b"x" * 40], ids=["short", "long"])
def test_stray_bytes_after_the_last_plot_fail(tmp_path, tail):
    with pytest.raises(rawfile.RawError, match="a plot without binary data"):
        rawfile.read(write(tmp_path, plot(FIRST) + tail))


def test_a_file_cut_inside_the_first_plot_fails(tmp_path):
    with pytest.raises(rawfile.RawError, match="3 points announced, the file ends after fewer"):
        rawfile.read(write(tmp_path, plot(FIRST)[:-8] + plot(SECOND)[:5]))


# refusals of spicelib

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError, match=re.escape(f"cannot read {tmp_path / 'none.raw'}")):
        rawfile.read(tmp_path / "none.raw")
    with pytest.raises(rawfile.RawError, match=re.escape(f"cannot read {tmp_path}")):
        rawfile.read(tmp_path)


@pytest.mark.parametrize("content, message", [
    (plot(FIRST).replace(b"Plotname: DC transfer characteristic\n", b""), "header without Plotname"),
    (plot(FIRST).replace(b"No. Points: 3", b"No. Points: three"), "spicelib cannot read the header"),
    (plot(FIRST).replace(b"No. Points: 3", b"No. Points: 0"), "spicelib cannot read the header"),
    (plot(FIRST).replace(b"\t1\tV(D)\tvoltage", b" 1 V(D) voltage"), "spicelib cannot read the header"),
    (b"Heading: x\n" + plot(FIRST), "spicelib cannot read the header"),
], ids=["no plot name", "count not a number", "no points", "variable line without tabs", "not a raw file"])
def test_a_header_that_spicelib_refuses_fails_naming_the_file(tmp_path, content, message):
    path = write(tmp_path, content)
    with pytest.raises(rawfile.RawError, match=message) as caught:
        rawfile.read(path)
    assert str(path) in str(caught.value)
