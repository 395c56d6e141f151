"""Lookup of the gm/ID tables against direct ngspice operating points at random bias points."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bolvod import kit, lookup, oppoint  # noqa: E402

QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg")


def points(count, seed):
    generator = np.random.default_rng(seed)
    return [
        {
            "l": float(np.exp(generator.uniform(np.log(0.5), np.log(20.0)))),
            "vsb": float(generator.uniform(0.0, 1.6)),
            "vds": float(generator.uniform(0.02, 3.5)),
            "vgs": float(generator.uniform(0.9, 3.3)),
        }
        for _ in range(count)
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--count", type=int, default=40)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--out", default=str(ROOT / "build" / "studies" / "lookup_accuracy"))
    arguments = parser.parse_args()
    biases = points(arguments.count, arguments.seed)
    print(f"{'device':16} {'quantity':8} {'largest error':>14} {'median':>8}  worst point")
    for device in kit.DEVICES:
        table = lookup.load(device, arguments.corner, arguments.tables, ROOT / "signoff" / "lvds_tx.limits.toml")
        found = oppoint.single_devices(
            device, table.header["section"], table.header["temp"], biases, QUANTITIES,
            pathlib.Path(arguments.out) / device,
        )
        for quantity in QUANTITIES:
            errors = []
            for index, bias in enumerate(biases):
                simulated = found[index][quantity]
                if quantity == "id" and simulated < 1e-9:
                    continue
                looked_up = table.look_up(quantity.upper(), bias["l"], bias["vds"], bias["vsb"], vgs=bias["vgs"])
                errors.append((abs(looked_up / simulated - 1), index))
            error, worst = max(errors)
            median = np.median([value for value, _ in errors])
            where = " ".join(f"{key} {value:.3f}" for key, value in biases[worst].items())
            print(f"{device:16} {quantity:8} {100 * error:13.3f}% {100 * median:7.3f}%  {where}, vdsat {found[worst]['vdsat']:.3f} ({len(errors)} points)")


if __name__ == "__main__":
    main()
