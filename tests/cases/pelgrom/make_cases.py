"""Writes the synthetic mismatch tables in this folder: table.json, whole and valid, and garbled.json, cut short."""

import json
import pathlib

HERE = pathlib.Path(__file__).resolve().parent


def table():
    return {
        "format": "bolvod-pelgrom-1",
        "library": "synthetic",
        "section": "tt_mm",
        "temperature": 27,
        "instances": 200,
        "seed": 1,
        "ngspice": "45",
        "bias": {"overdrive": 0.5, "vds": 1.5},
        "units": {"a_vt": "V um", "a_beta": "um", "a_r": "um"},
        "areas": {},
        "coefficients": {
            "nfet_g5v0d10v5": {"a_vt": {"value": 0.008, "residual": 0.02},
                               "a_beta": {"value": 0.001, "residual": 0.1}},
            "pfet_g5v0d10v5": {"a_vt": {"value": 0.012, "residual": 0.05},
                               "a_beta": {"value": 0.003, "residual": 0.1}},
            "res_high_po": {"a_r": {"value": 0.025, "residual": 0.15}},
        },
    }


if __name__ == "__main__":
    text = json.dumps(table(), indent=1) + "\n"
    (HERE / "table.json").write_text(text)
    (HERE / "garbled.json").write_text(text[: len(text) // 2])
