import json

import numpy as np

from bolvod import tables

SMALL = tables.Grid(
    lengths=(1.0, 1.25, 1.5, 2.0),
    vgs=tables.Sweep(0.0, 1.8, 0.1),
    vsb=tables.Sweep(0.0, 0.6, 0.2),
    vds=(0.1, 0.2, 0.4, 0.8, 1.6),
)


def square_law(grid):
    """Arrays of an ideal square-law device with a smooth weak-inversion tail."""
    axes = grid.axes()
    length, bulk, drain, gate = np.meshgrid(axes["l"], axes["vsb"], axes["vds"], axes["vgs"], indexing="ij")
    threshold = 0.7 + 0.4 * (np.sqrt(0.7 + bulk) - np.sqrt(0.7))
    slope = 1.4 * 0.0259
    overdrive = 2 * slope * np.log1p(np.exp((gate - threshold) / (2 * slope)))
    current = 50e-6 / length * overdrive**2 * (1 + 0.05 * drain)
    arrays = {
        "id": current,
        "gm": np.gradient(current, axes["vgs"], axis=3),
        "gds": 0.05 * current / (1 + 0.05 * drain),
        "gmbs": 0.2 * np.gradient(current, axes["vgs"], axis=3),
        "cgg": 5e-15 * length + 0 * gate,
        "cgs": 3e-15 * length + 0 * gate,
        "cgd": 1e-16 + 0 * gate,
        "vth": threshold,
        "vdsat": overdrive,
    }
    arrays["gm"] = np.maximum(arrays["gm"], 1e-30)
    return arrays


def write(path, header, arrays, **changes):
    header = dict(header, **changes)
    np.savez(path, header=np.array(json.dumps(header)), **{key: value.astype(np.float32) for key, value in arrays.items()})
    return path
