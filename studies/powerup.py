"""Outputs of lvds_tx after VDD and VREF ramp up from 0 V, on the schematic.

Every node starts at 0 V (uic). VDD rises linearly to the corner's supply, with DIN tied to
it, and VREF rises either with VDD or after it. The run lasts 10 us past the last ramp, and
the settled levels are the means over its last 200 ns. settle counts from the end of the last
ramp until VOD and VOS stay within 1 mV of those levels.
"""

import argparse
import pathlib
import subprocess
import sys

from corners import ROOT, header, spinit

sys.path.insert(0, str(ROOT / "benches"))

from wrdata import ColumnError, read_columns  # noqa: E402

BAND = 1e-3
AVERAGED = 200e-9
TAIL = 10e-6

# name, VDD ramp time, VREF start after the VDD ramp (None: VREF ramps with VDD)
CASES = [("fast", 1e-6, None), ("slow", 100e-6, None), ("vref_late", 1e-6, 5e-6)]

DECK = """power-up of lvds_tx at {corner}
{header}
.include {netlist}
vdd vdd 0 pwl(0 0 {ramp} {{vdd}})
vref vref 0 pwl({vref_points})
vdin din vdd 0
xdut vdd 0 din vref outp outn lvds_tx
rload outp outn 100
cloadp outp 0 2p
cloadn outn 0 2p
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
tran {step} {stop} uic
let vod = v(outp) - v(outn)
let vos = (v(outp) + v(outn)) / 2
wrdata {data} vod vos
.endc
.end
"""


class StudyError(Exception):
    pass


def run_case(workdir, corner, netlist, name, ramp, vref_delay):
    text, _ = header(corner)
    if vref_delay is None:
        start, points = ramp, f"0 0 {ramp:g} 1.25"
    else:
        start = ramp + vref_delay + 1e-6
        points = f"0 0 {ramp + vref_delay:g} 0 {start:g} 1.25"
    stop = start + TAIL
    data = f"powerup_{name}"
    deck = DECK.format(corner=corner, header=text, netlist=netlist, ramp=f"{ramp:g}",
                       vref_points=points, step=f"{min(ramp, 1e-6) / 50:g}", stop=f"{stop:g}",
                       data=data)
    (workdir / f"{name}.sp").write_text(deck)
    (workdir / data).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                            capture_output=True, text=True, timeout=3600)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed on {name}, see {workdir / (name + '.log')}")
    try:
        times, vods, voss = read_columns(workdir / data, ["time", "vod", "vos"], 100)
    except ColumnError as error:
        raise StudyError(str(error)) from None
    return settled(times, vods, voss, start)


def settled(times, vods, voss, start):
    """Settled VOD and VOS (V) and the time (s) after start when both stay within the band."""
    tail = [index for index, time in enumerate(times) if time >= times[-1] - AVERAGED]
    vod = sum(vods[index] for index in tail) / len(tail)
    vos = sum(voss[index] for index in tail) / len(tail)
    last = start
    for values, final in ((vods, vod), (voss, vos)):
        for time, value in zip(times, values):
            if time > last and abs(value - final) > BAND:
                last = time
    if last >= times[-1] - AVERAGED:
        raise StudyError(f"not settled within 1 mV before the last {AVERAGED * 1e9:g} ns")
    return vod, vos, last - start


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--workdir", default="build/studies/powerup")
    parser.add_argument("--netlist", default=str(ROOT / "design" / "lvds_tx" / "lvds_tx.spice"))
    args = parser.parse_args(argv)

    print(f"{'corner':<18}{'case':<11}{'vod_mv':>9}{'vos_mv':>9}{'settle_us':>11}")
    failed = False
    for corner in args.corners:
        workdir = pathlib.Path(args.workdir).resolve() / corner
        workdir.mkdir(parents=True, exist_ok=True)
        spinit(workdir)
        for name, ramp, vref_delay in CASES:
            try:
                vod, vos, settle = run_case(workdir, corner, pathlib.Path(args.netlist).resolve(),
                                            name, ramp, vref_delay)
            except (OSError, KeyError, StudyError, subprocess.TimeoutExpired) as error:
                print(f"powerup: {corner} {name}: {error}", file=sys.stderr)
                failed = True
                continue
            print(f"{corner:<18}{name:<11}{vod * 1e3:>9.2f}{vos * 1e3:>9.2f}{settle * 1e6:>11.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
