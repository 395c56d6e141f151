"""Writes the synthetic resistor tables in this folder: table.json, whole and valid, and garbled.json, cut short.

Every unit is end + per_um x l with per_um = 300 / width ohm/um, scaled by 0.9, 1 and 1.1 for the
low, nominal and high levels and by 1 + 1e-3 x (T - 27) for the temperature, and end = 100 ohm.
"""

import json
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
SECTIONS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
LEVELS = {"low": 0.9, "nominal": 1.0, "high": 1.1}
TEMPERATURES = (-40, 27, 125)


def table():
    points = {}
    for level, factor in LEVELS.items():
        for temperature in TEMPERATURES:
            for section, width in SECTIONS.items():
                per_um = 300 / width * factor * (1 + 1e-3 * (temperature - 27))
                entry = {"end": 100.0, "per_um": round(per_um, 6), "residual": 1e-9}
                points.setdefault(level, {}).setdefault(str(temperature), {})[section] = entry
    return {
        "format": "bolvod-res_high_po-1",
        "library": "synthetic",
        "ngspice": "45",
        "lengths": [0.5, 2.0, 5.0, 12.0, 30.0, 100.0],
        "temperatures": list(TEMPERATURES),
        "levels": list(LEVELS),
        "sections": list(SECTIONS),
        "points": points,
    }


if __name__ == "__main__":
    text = json.dumps(table(), indent=1) + "\n"
    (HERE / "table.json").write_text(text)
    (HERE / "garbled.json").write_text(text[: len(text) // 2])
