"""Common-mode step at a switch overlap, with the current-source drains joined and split.

Runs the schematic at tt with a 1010 pattern at 400 Mb/s and prints, for each variant,
the range of the total current-source current and of the output common mode.
"""

import argparse
import math
import os
import pathlib
import re
import sys

from corners import run_deck, spinit, time_points

ROOT = pathlib.Path(__file__).resolve().parents[1]
STEP = 20e-12
STOP = 2.5e-6
BACKSTOP = 1200

DECK = """overlap study, {variant} drains
.lib {library} tt
.include {netlist}
vdd vdd 0 3.3
vref vref 0 1.25
vdin din 0 pulse(0 3.3 0 100p 100p 2.4n 5n)
xdut vdd 0 din vref outp outn lvds_tx
rload outp outn 100
cloadp outp 0 2p
cloadn outn 0 2p
.control
set num_threads=1
* the point limit counts only the points kept, so the run keeps them from 0 s, and only these
save v(outp) v(outn) v.xdut.vprobe1#branch v.xdut.vprobe2#branch
stop after {points}
tran {step} {stop} 0 {step}
let itotal = i(v.xdut.vprobe1) + i(v.xdut.vprobe2)
let vos = (v(outp) + v(outn)) / 2
meas tran itotal_max max itotal from=2u to={stop}
meas tran itotal_min min itotal from=2u to={stop}
meas tran vos_max max vos from=2u to={stop}
meas tran vos_min min vos from=2u to={stop}
echo result itotal_pp $&itotal_max $&itotal_min vos_pp $&vos_max $&vos_min
.endc
.end
"""


def _halve(word):
    for key in ("w=", "nf="):
        if word.startswith(key):
            value = float(word[len(key):])
            if key == "nf=" and value % 2:
                raise ValueError(f"xcp has {value:g} fingers, which do not split in two")
            return f"{key}{value / 2:g}"
    return word


def variant_netlist(text, variant):
    """Puts a 0 V probe in each current-source drain, split or joined at ptop."""
    lines = []
    if variant == "split" and not re.search(r"^xcp\s", text, re.M):
        raise ValueError("the schematic has no drain reservoir xcp to split")
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("xmc1", "xmc2"):
            index = words[0][-1]
            words[1] = f"mcd{index}"
            line = " ".join(words)
            if variant == "joined":
                line += f"\nvprobe{index} mcd{index} ptop 0"
            else:
                line += f"\nvprobe{index} mcd{index} ptop{index} 0"
        elif variant == "split" and words and words[0] in ("xmp1", "xmp2"):
            words[3] = f"ptop{words[0][-1]}"
            line = " ".join(words)
        elif variant == "split" and words and words[0] == "xcp":
            # half of the drain reservoir on each split drain
            halves = []
            for index in ("1", "2"):
                half = [f"xcp{index}", words[1], f"ptop{index}", *words[3:]]
                half = [_halve(word) for word in half]
                halves.append(" ".join(half))
            line = "\n".join(halves)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(variant, workdir):
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    netlist = workdir / f"lvds_tx_{variant}.spice"
    netlist.write_text(variant_netlist((ROOT / "design/lvds_tx/lvds_tx.spice").read_text(), variant))
    spinit(workdir)
    text = DECK.format(variant=variant, library=library, netlist=netlist,
                       points=time_points(STOP, STEP), step=f"{STEP:g}", stop=f"{STOP:g}")
    output = run_deck(workdir / f"overlap_{variant}.sp", text, BACKSTOP)
    match = re.search(r"^result itotal_pp (\S+) (\S+) vos_pp (\S+) (\S+)", output, re.M)
    if not match:
        raise SystemExit(f"no result from the {variant} run:\n{output[-2000:]}")
    imax, imin, vmax, vmin = (float(value) for value in match.groups())
    if not all(math.isfinite(value) for value in (imax, imin, vmax, vmin)):
        raise ValueError(f"the {variant} run gave a result that is not a number: {match[0]}")
    return imax * 1e3, imin * 1e3, (vmax - vmin) * 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default="build/studies/overlap")
    workdir = pathlib.Path(parser.parse_args().workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for variant in ("joined", "split"):
        try:
            current_max, current_min, vos_pp = run(variant, workdir)
        except (RuntimeError, KeyError, ValueError, OSError) as error:
            print(f"overlap: {error}", file=sys.stderr)
            return 1
        print(f"{variant}: source current {current_min:.2f} to {current_max:.2f} mA, "
              f"common mode {vos_pp:.1f} mV pp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
