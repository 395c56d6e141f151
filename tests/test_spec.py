import subprocess
import sys

import pytest

from bolvod import spec
from spice import ROOT

COMMITTED = ROOT / "specs" / "lvds_tx.yaml"


def text(**changes):
    """The committed specification with lines replaced, each key given as section.name."""
    lines = COMMITTED.read_text().splitlines()
    section = ""
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        if not line.startswith(" "):
            section = stripped.split(":")[0]
            key = section
        else:
            key = f"{section}.{stripped.split(':')[0]}"
        if key in changes:
            indent = line[: len(line) - len(line.lstrip())]
            value = changes.pop(key)
            lines[index] = "" if value is None else f"{indent}{key.split('.')[-1]}: {value}"
    assert not changes, f"no such line: {changes}"
    return "\n".join(lines) + "\n"


def refused(document, *words):
    with pytest.raises(spec.SpecError) as error:
        spec.parse(document, "case")
    for word in words:
        assert word in str(error.value)


def test_committed_specification_reads():
    targets = spec.load(COMMITTED)
    assert targets["output.vod"] == pytest.approx(0.323)
    assert targets["output.sense_resistance"] == pytest.approx(10.3e3)
    assert targets["vod_budget.mirror_mismatch"] == pytest.approx(0.015)
    assert targets["swing_buffer.bias_current"] == pytest.approx(35e-6)
    assert targets["headroom.processes"] == ("ss", "sf")


def test_units_scale_to_volts_ohms_and_amperes():
    targets = spec.parse(text(**{"output.vod": "0.32 V", "output.load": "0.1 kohm",
                                 "swing_buffer.bias_current": "0.035 mA"}))
    assert targets["output.vod"] == pytest.approx(0.32)
    assert targets["output.load"] == pytest.approx(100)
    assert targets["swing_buffer.bias_current"] == pytest.approx(35e-6)


def test_headroom_corner_has_one_corner_a_process():
    found = spec.headroom_corners(spec.load(COMMITTED))
    assert [corner.name for corner in found] == ["headroom_ss", "headroom_sf"]
    assert {(corner.vdd, corner.temp, corner.res) for corner in found} == {(3.0, 125.0, "low")}


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(tmp_path / "none.yaml")


@pytest.mark.parametrize("document, words", [
    ("cell: [lvds_tx\n", ("not YAML",)),
    ("- 1\n- 2\n", ("not a YAML mapping",)),
    ("", ("not a YAML mapping",)),
])
def test_garbled_file_fails(document, words):
    refused(document, *words)


def test_unknown_key_fails():
    refused(text() + "extra:\n  speed: 1 V\n", "unknown key", "extra.speed")


def test_missing_key_fails():
    refused(text(**{"output.load": None}), "missing key", "output.load")


# YAML reads 1e2 as text, which then lacks its unit
@pytest.mark.parametrize("value, words", [
    ("100", "has no unit"), ("100.0", "has no unit"), ("1e2", "not a number with a unit"),
])
def test_number_without_unit_fails(value, words):
    refused(text(**{"output.load": value}), "output.load", words)


@pytest.mark.parametrize("key, value, words", [
    ("output.load", "100 V", ("output.load is in V",)),
    ("output.vod", "320 mA", ("output.vod is in mA",)),
    ("output.vod", "three hundred mV", ("not a number with a unit",)),
    ("output.vod", "-320 mV", ("output.vod is not positive",)),
    ("vod_budget.mirror_mismatch", "0 %", ("is not positive",)),
    ("headroom.processes", "[ss, nokit]", ("'nokit'",)),
    ("headroom.processes", "[ss, ss]", ("twice",)),
    ("headroom.res", "lowest", ("'lowest'",)),
    ("finger_width.nfet_g5v0d10v5", "5.005 um", ("5.005 um", "draw 5 um")),
])
def test_bad_value_fails(key, value, words):
    refused(text(**{key: value}), *words)


def test_finger_width_at_the_tables_width_passes():
    assert spec.parse(text(**{"finger_width.nfet_g5v0d10v5": "5000 nm"}))["finger_width.nfet_g5v0d10v5"] == 5


def test_size_writes_nothing_from_a_bad_specification(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text(text(**{"output.load": "100"}))
    result = subprocess.run(
        [sys.executable, "-m", "bolvod", "size", "--spec", str(bad), "--out", str(tmp_path / "out")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "output.load" in result.stderr
    assert not (tmp_path / "out").exists()
