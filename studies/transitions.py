"""Output common mode, sink drain, PMOS current and switch on level during data.

Runs the schematic with a 1010 pattern followed by PRBS7 at 400 Mb/s into 100 ohm
and 2 pF a side, with a 0 V probe in the joined current-source drain.
"""

import argparse
import pathlib
import re
import subprocess
import sys

from corners import ROOT, header, spinit

BIT = 2.5e-9
EDGE = 100e-12

DECK = """transitions study at {corner}
{header}
.include {netlist}
vdd vdd 0 {{vdd}}
vref vref 0 1.25
vdin din 0 pwl({pwl})
xdut vdd 0 din vref outp outn lvds_tx
rload outp outn 100
cloadp outp 0 2p
cloadn outn 0 2p
.control
set num_threads=1
option klu
op
echo sink_vdsat $&@m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
tran 10p {stop} 0 10p
let vos = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)
let isrc = i(v.xdut.vprobe)
wrdata {data} vos vod isrc v(xdut.nbot) v(xdut.von) v(xdut.ptop) v(xdut.gop) v(xdut.gon) v(xdut.gnp) v(xdut.gnn)
.endc
.end
"""


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, one bit per step."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pattern(lead_bits, data_bits):
    return [index % 2 for index in range(lead_bits)][::-1] + prbs7(data_bits)


def pwl(bits, vdd):
    points, level = [(0.0, bits[0] * vdd)], bits[0]
    for index, bit in enumerate(bits[1:], start=1):
        if bit != level:
            start = index * BIT
            points += [(start, level * vdd), (start + EDGE, bit * vdd)]
            level = bit
    return " ".join(f"{time:.4e} {value:g}" for time, value in points)


def probe_netlist(text):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("xmc1", "xmc2"):
            words[1] = "mcd"
            line = " ".join(words)
        lines.append(line)
        if words and words[0] == "xmc2":
            lines.append("vprobe mcd ptop 0")
    if "vprobe mcd ptop 0" not in lines:
        raise ValueError("no current-source device to probe")
    return "\n".join(lines) + "\n"


def read_data(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        values = [float(word) for word in words]
        # wrdata repeats the time column before every vector
        rows.append(values[1::2])
        rows[-1].insert(0, values[0])
    if not rows:
        raise ValueError(f"no data in {path}")
    return rows


def figures(rows, bits, lead_bits):
    """Figures over the PRBS part in mV and percent, against the operating point at 0 s."""
    if not rows or rows[0][0] != 0:
        raise ValueError("the run does not start at its operating point")
    static = rows[0]
    start = lead_bits * BIT
    data = [row for row in rows if row[0] >= start]
    if not data:
        raise ValueError("the run stops before the data")
    vos = [row[1] for row in data]
    current = [row[3] for row in data]
    von = [row[5] for row in data]

    # the on level 50 ps before every edge, one bit after the edge before it at the latest
    before_edges = []
    for index in range(lead_bits + 1, len(bits)):
        if bits[index] != bits[index - 1]:
            moment = index * BIT - 50e-12
            nearest = min(data, key=lambda row: abs(row[0] - moment))
            before_edges.append(nearest[5] - static[5])
    if not before_edges:
        raise ValueError("no edge in the data")
    return {
        "vos_pp": (max(vos) - min(vos)) * 1e3,
        "nbot_min": min(row[4] for row in data) * 1e3,
        "pmos_current": static[3] * 1e3,
        "pmos_current_low": (min(current) / static[3] - 1) * 100,
        "pmos_current_high": (max(current) / static[3] - 1) * 100,
        "von": static[5] * 1e3,
        "von_kick": (max(von) - static[5]) * 1e3,
        "von_left": max(before_edges, key=abs) * 1e3,
    }


def run(corner, workdir, lead_bits, data_bits, source):
    text, settings = header(corner)
    workdir.mkdir(parents=True, exist_ok=True)
    spinit(workdir)
    netlist = workdir / "lvds_tx_probe.spice"
    netlist.write_text(probe_netlist(pathlib.Path(source).read_text()))
    bits = pattern(lead_bits, data_bits)
    data = workdir / f"{corner}.txt"
    deck = workdir / f"{corner}.sp"
    deck.write_text(DECK.format(corner=corner, header=text, netlist=netlist,
                                pwl=pwl(bits, settings["vdd"]), stop=len(bits) * BIT,
                                data=data))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                            text=True)
    (workdir / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|Fatal", result.stdout, re.M):
        raise RuntimeError(f"ngspice failed at {corner}, see {workdir / (corner + '.log')}")
    match = re.search(r"^sink_vdsat (\S+)", result.stdout, re.M)
    if not match:
        raise RuntimeError(f"no sink saturation voltage at {corner}")
    result_figures = figures(read_data(data), bits, lead_bits)
    result_figures["sink_vdsat"] = float(match[1]) * 1e3
    return result_figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--lead-bits", type=int, default=16)
    parser.add_argument("--data-bits", type=int, default=800)
    parser.add_argument("--workdir", default="build/studies/transitions")
    parser.add_argument("--netlist", default=str(ROOT / "design" / "lvds_tx" / "lvds_tx.spice"))
    args = parser.parse_args()
    for corner in args.corners:
        try:
            result = run(corner, pathlib.Path(args.workdir).resolve(), args.lead_bits,
                         args.data_bits, args.netlist)
        except (RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
            print(f"transitions: {error}", file=sys.stderr)
            return 1
        print(corner + " " + " ".join(f"{name} {value:.2f}" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
