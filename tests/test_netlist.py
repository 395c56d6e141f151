import pytest

from spice import NETLIST, instances

MOS = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
FINGER_WIDTH = 5.0


def test_first_line_says_hand_written():
    assert "hand-written" in NETLIST.read_text().splitlines()[0]


def test_only_kit_devices_of_the_plan():
    for name, nets, model, parameters in instances():
        assert name.lower().startswith("x"), f"{name} is not a kit subcircuit"
        assert model in MOS or model.startswith("sky130_fd_pr__res_high_po_"), name


def test_no_multiplier():
    for name, nets, model, parameters in instances():
        assert "m" not in parameters and "mult" not in parameters, name


def test_mos_in_whole_fingers():
    for name, nets, model, parameters in instances():
        if model in MOS:
            width, fingers = float(parameters["w"]), int(parameters["nf"])
            assert width == pytest.approx(FINGER_WIDTH * fingers), name
            assert float(parameters["l"]) >= 0.5, name


def test_sink_and_reference_rules():
    devices = {name: (model, parameters) for name, nets, model, parameters in instances()}
    assert float(devices["xms"][1]["l"]) >= 1.0
    for name, (model, parameters) in devices.items():
        if name.startswith("xrr"):
            assert model.endswith(("_2p85", "_5p73")), name


def test_sense_units_are_equal():
    sizes = {
        (model, parameters["l"])
        for name, nets, model, parameters in instances()
        if name.startswith("xrs")
    }
    assert len(sizes) == 1
