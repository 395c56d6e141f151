"""Switch on level, current-source headroom and off-switch leakage at the operating point.

Runs an operating point of the schematic with DIN high, 100 ohm across the outputs.
"""

import argparse
import pathlib
import re
import sys

from corners import ROOT, header, run_deck, spinit

PMOS = "msky130_fd_pr__pfet_g5v0d10v5"
NMOS = "msky130_fd_pr__nfet_g5v0d10v5"

DECK = """switch levels at {corner}
{header}
.include {netlist}
vdd vdd 0 {{vdd}}
vref vref 0 1.25
vdin din 0 {{vdd}}
xdut vdd 0 din vref outp outn lvds_tx
rload outp outn 100
.control
set num_threads=1
option klu
op
echo level von $&v(xdut.von)
echo level ptop $&v(xdut.ptop)
echo level vdd $&v(vdd)
echo level source_vdsat $&@m.xdut.xmc1.{pmos}[vdsat]
echo level off_switch $&@m.xdut.xmp2.{pmos}[id]
echo level on_switch $&@m.xdut.xmp1.{pmos}[id]
echo level nbot $&v(xdut.nbot)
echo level sink_vdsat $&@m.xdut.xms.{nmos}[vdsat]
echo level pbias $&v(xdut.pbias)
echo level mcg $&v(xdut.mcg)
echo level clamp_vth $&@m.xdut.xmcl.{nmos}[vth]
.endc
.end
"""
NAMES = ("von", "ptop", "vdd", "source_vdsat", "off_switch", "on_switch", "nbot", "sink_vdsat",
         "pbias", "mcg", "clamp_vth")
BACKSTOP = 300


def parse(text):
    values = {}
    for name, value in re.findall(r"^level (\w+) (\S+)\s*$", text, re.M):
        values[name] = float(value)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"no {' '.join(missing)} in the ngspice output")
    return {
        "von": values["von"] * 1e3,
        "source_headroom": (values["vdd"] - values["ptop"]) * 1e3,
        "source_vdsat": abs(values["source_vdsat"]) * 1e3,
        "off_switch_ua": abs(values["off_switch"]) * 1e6,
        "on_switch_ma": abs(values["on_switch"]) * 1e3,
        "sink_vds": values["nbot"] * 1e3,
        "sink_vdsat": values["sink_vdsat"] * 1e3,
        "clamp_off": (values["clamp_vth"] - (values["pbias"] - values["mcg"])) * 1e3,
    }


def run(corner, workdir):
    text, _ = header(corner)
    workdir.mkdir(parents=True, exist_ok=True)
    spinit(workdir)
    deck = DECK.format(corner=corner, header=text, pmos=PMOS, nmos=NMOS,
                       netlist=ROOT / "design" / "lvds_tx" / "lvds_tx.spice")
    return parse(run_deck(workdir / f"{corner}.sp", deck, BACKSTOP))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--workdir", default="build/studies/levels")
    args = parser.parse_args()
    for corner in args.corners:
        try:
            result = run(corner, pathlib.Path(args.workdir).resolve() / corner)
        except (RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
            print(f"levels: {error}", file=sys.stderr)
            return 1
        print(corner + " " + " ".join(f"{name} {value:.3g}" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
