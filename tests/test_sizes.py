import json

import pytest

from bolvod import sizes
from spice import ROOT

COMMITTED = ROOT / "design" / "lvds_tx" / "sizes.json"


def document(**devices):
    base = {
        "xmn": {"model": "nfet_g5v0d10v5", "finger_width": 5, "l": 0.5, "nf": 4, "source": "hand"},
        "xrr": {"model": "res_high_po", "section": "2p85", "l": 25.6, "units": 8, "source": "hand"},
    }
    for name, changes in devices.items():
        if changes is None:
            base.pop(name)
            continue
        entry = dict(base.get(name, {}))
        for key, value in changes.items():
            if value is ...:
                entry.pop(key)
            else:
                entry[key] = value
        base[name] = entry
    return json.dumps({"about": "test", "cell": "lvds_tx", "devices": base})


def refused(text, *words):
    with pytest.raises(sizes.SizeError) as error:
        sizes.parse(text)
    for word in words:
        assert word in str(error.value)


def test_committed_table_reads():
    table = sizes.load(COMMITTED)
    assert table.cell == "lvds_tx"
    assert table.devices["xms"].count == 192
    assert table.devices["xrr"].count == 8


def test_committed_table_is_in_its_own_form():
    text = COMMITTED.read_text()
    assert sizes.dumps(sizes.parse(text)) == text


def test_dump_reads_back():
    table = sizes.parse(document())
    assert sizes.parse(sizes.dumps(table)) == table


def test_mos_line():
    table = sizes.parse(document(xmn={"nf": 20, "l": 0.5}))
    assert table.devices["xmn"].spice() == "sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20"


def test_resistor_line():
    table = sizes.parse(document())
    assert table.devices["xrr"].spice() == "sky130_fd_pr__res_high_po_2p85 l=25.6"


def test_unknown_device():
    refused(document(xmn={"model": "nfet_01v8"}), "xmn", "unknown device")


def test_unknown_field():
    refused(document(xmn={"mult": 2}), "xmn", "unknown field mult")


@pytest.mark.parametrize("field", ["model", "finger_width", "l", "nf", "source"])
def test_missing_mos_field(field):
    refused(document(xmn={field: ...}), "xmn")


@pytest.mark.parametrize("field", ["section", "l", "units", "source"])
def test_missing_resistor_field(field):
    refused(document(xrr={field: ...}), "xrr", field)


@pytest.mark.parametrize("value", ["0.5", "abc", None, True, [0.5], float("nan"), float("inf")])
def test_length_not_a_number(value):
    refused(document(xmn={"l": value}), "xmn", "l ")


def test_fingers_not_a_number():
    refused(document(xmn={"nf": "4"}), "xmn", "not a number")


def test_fraction_of_a_finger():
    refused(document(xmn={"nf": 2.5}), "xmn", "whole number")


def test_fraction_of_a_unit():
    refused(document(xrr={"units": 7.5}), "xrr", "whole number")


# device, field, the value just past the limit, the value at it, and a word of the refusal
LIMITS = [
    ("xmn", "nf", 0, 1, "fewer than one"),
    ("xrr", "units", 0, 1, "fewer than one"),
    ("xmn", "finger_width", 4.95, 5.0, "finger width"),
    ("xmn", "finger_width", 5.05, 5.0, "finger width"),
    ("xmn", "l", 0.495, 0.5, "shorter"),
    ("xrr", "l", 0.495, 0.5, "shorter"),
    ("xmn", "l", 0.5025, 0.505, "grid"),
]


@pytest.mark.parametrize("name, field, past, at, word", LIMITS,
                         ids=[f"{name}-{field}-{past}" for name, field, past, at, word in LIMITS])
def test_just_past_each_limit(name, field, past, at, word):
    refused(document(**{name: {field: past}}), name, word)
    size = sizes.parse(document(**{name: {field: at}})).devices[name]
    assert {"nf": size.count, "units": size.count, "finger_width": size.finger_width, "l": size.l}[field] == at


def test_unknown_resistor_section():
    refused(document(xrr={"section": "2p00"}), "xrr", "section")


def test_unknown_source():
    refused(document(xmn={"source": "guess"}), "xmn", "source")


def test_tool_fields_are_kept():
    predicted = {"tt": {"id": 1.6e-3, "gm": 8.0e-3}, "ss_hot": {"id": 1.7e-3}}
    table = sizes.parse(document(xmn={"source": "bolvod", "predicted": predicted, "sigma": {"vt": 1.2e-3}}))
    assert table.devices["xmn"].predicted == predicted
    assert sizes.parse(sizes.dumps(table)) == table


def test_garbled_prediction():
    refused(document(xmn={"predicted": {"tt": {"id": "many"}}}), "xmn", "predicted.tt.id")


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"about": "x", "cell": "lvds_tx"}',
                                  '{"about": "x", "cell": "lvds_tx", "devices": {}}'])
def test_garbled_table(text):
    with pytest.raises(sizes.SizeError):
        sizes.parse(text)


def test_unknown_top_field():
    text = json.loads(document())
    text["corner"] = "tt"
    refused(json.dumps(text), "unknown field corner")


def test_missing_file(tmp_path):
    with pytest.raises(sizes.SizeError, match="cannot read"):
        sizes.load(tmp_path / "sizes.json")
