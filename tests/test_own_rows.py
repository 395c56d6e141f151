import json
import tomllib

from spice import ROOT

HEADROOM = ("headroom_ss", "headroom_sf")


def row(name):
    with open(ROOT / "signoff" / "lvds_tx.toml", "rb") as handle:
        rows = [spec for spec in tomllib.load(handle)["spec"] if spec["name"] == name]
    assert len(rows) == 1
    return rows[0]


def sink_vdsat_mv(table):
    predicted = table["xms"]["predicted"]
    return max(predicted[corner]["vdsat"] for corner in HEADROOM) * 1e3


def test_sink_row_follows_the_headroom_prediction():
    table = json.loads((ROOT / "design" / "lvds_tx" / "sizes.json").read_text())["devices"]
    assert row("sink_vds_min")["min"] == round(sink_vdsat_mv(table) + 100)


def test_sink_prediction_takes_the_larger_corner_in_either_order():
    for first, second in ((0.55, 0.60), (0.60, 0.55)):
        table = {"xms": {"predicted": {"headroom_ss": {"vdsat": first}, "headroom_sf": {"vdsat": second}}}}
        assert round(sink_vdsat_mv(table)) == 600
