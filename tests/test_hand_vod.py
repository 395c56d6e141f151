import subprocess
import sys

import pytest

from spice import ROOT, instances, run_bench

# res_high_po sheet resistance and the 100 ohm load
SHEET_OHMS = 319.8
LOAD_OHMS = 100.0
VREF = 1.25
WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


def resistance(model, length):
    width = WIDTHS[model.rsplit("_", 1)[1]]
    return SHEET_OHMS * length / width


def hand_vod():
    devices = {name: (nets, model, parameters) for name, nets, model, parameters in instances()}
    reference = sum(
        resistance(model, float(parameters["l"]))
        for name, (nets, model, parameters) in devices.items()
        if name.startswith("xrr")
    )
    sense = sum(
        resistance(model, float(parameters["l"]))
        for name, (nets, model, parameters) in devices.items()
        if name.startswith("xrs")
    )
    ratio = float(devices["xms"][2]["nf"]) / float(devices["xmd"][2]["nf"])
    assert devices["xms"][2]["l"] == devices["xmd"][2]["l"]
    current = VREF / reference * ratio
    load = 1 / (1 / LOAD_OHMS + 1 / sense)
    return current * load * 1e3


def test_vod_at_tt_agrees_with_hand_calculation(tmp_path):
    run_bench(ROOT / "benches" / "dc.sp", "tt", tmp_path)
    post = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "dc_post.py"), str(tmp_path / "run.log")],
        capture_output=True, text=True, check=True,
    )
    vods = [float(line.split(" = ")[1]) for line in post.stdout.splitlines() if line.startswith("vod ")]
    assert len(vods) == 4
    expected = hand_vod()
    # 10% holds the kit's contact resistance and the mirror's drain-voltage error, and still
    # fails a factor of 2. A lost sense resistor moves VOD by about 0.55% and passes.
    for vod in vods:
        assert vod == pytest.approx(expected, rel=0.10)


def test_hand_calculation_sits_near_the_target():
    assert 280 < hand_vod() < 360
