"""Outputs of lvds_tx after VDD and VREF ramp up from 0 V, on the schematic.

Every node starts at 0 V (uic). VDD rises linearly to the corner's supply, with DIN tied to
it, and VREF rises either with VDD or after it. The run lasts 10 us past the last ramp, and
the settled levels are the means over its last 200 ns. settle counts from the end of the last
ramp until VOD and VOS stay within 1 mV of those levels.
"""

import argparse
import pathlib
import sys

from corners import ROOT, header, run_deck, spinit, time_points

sys.path.insert(0, str(ROOT / "benches"))

import dc_post  # noqa: E402
from wrdata import ColumnError, read_columns  # noqa: E402

TAIL = 10e-6
BACKSTOP = 3600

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
stop after {points}
tran {step} {stop} 0 {step} uic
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
        start, vref_points = ramp, f"0 0 {ramp:g} 1.25"
    else:
        start = ramp + vref_delay + 1e-6
        vref_points = f"0 0 {ramp + vref_delay:g} 0 {start:g} 1.25"
    stop = start + TAIL
    step = min(ramp, 1e-6) / 50
    data = workdir / f"powerup_{name}"
    deck = DECK.format(corner=corner, header=text, netlist=netlist, ramp=f"{ramp:g}",
                       vref_points=vref_points, points=time_points(stop, step), step=f"{step:g}",
                       stop=f"{stop:g}", data=data.name)
    data.unlink(missing_ok=True)
    try:
        run_deck(workdir / f"{name}.sp", deck, BACKSTOP)
    except RuntimeError as error:
        raise StudyError(str(error)) from None
    # no step is longer than step, so a whole run has at least stop / step points
    return settled(*read_data(data, int(stop / step)), start)


def read_data(path, fewest):
    try:
        return read_columns(path, ["time", "vod", "vos"], fewest)
    except ColumnError as error:
        raise StudyError(str(error)) from None


def settled(times, vods, voss, start):
    """Settled VOD and VOS (V), and the time (s) after start from which both keep to the dc band."""
    tail = [index for index, time in enumerate(times) if time >= times[-1] - dc_post.AVERAGED]
    vod = sum(vods[index] for index in tail) / len(tail)
    vos = sum(voss[index] for index in tail) / len(tail)
    after = [index for index, time in enumerate(times) if time >= start]
    if not after:
        raise StudyError(f"the run stops before the end of the last ramp at {start * 1e6:g} us")
    first = after[0]

    # the dc post takes the settled levels as those of OUTP and OUTN
    level = {"outp": vos + vod / 2, "outn": vos - vod / 2}
    try:
        settle = dc_post.settle_time(times[first:], vods[first:], voss[first:], level)
    except dc_post.BenchError as error:
        raise StudyError(str(error)) from None
    return vod, vos, times[first] + settle - start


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
            except (OSError, KeyError, StudyError) as error:
                print(f"powerup: {corner} {name}: {error}", file=sys.stderr)
                failed = True
                continue
            print(f"{corner:<18}{name:<11}{vod * 1e3:>9.2f}{vos * 1e3:>9.2f}{settle * 1e6:>11.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
