"""Output common mode, sink drain, PMOS current and switch on level during data.

Runs the schematic with a 1010 pattern followed by PRBS7 at 400 Mb/s into 100 ohm
and 2 pF a side, with a 0 V probe in the joined current-source drain.
"""

import argparse
import pathlib
import re
import sys

from corners import ROOT, header, run_deck, spinit, time_points

sys.path.insert(0, str(ROOT / "benches"))

from wrdata import ColumnError, read_columns  # noqa: E402

BIT = 2.5e-9
EDGE = 100e-12
STEP = 10e-12
BACKSTOP = 3600
COLUMNS = ["time", "vos", "vod", "isrc", "v(xdut.nbot)", "v(xdut.von)", "v(xdut.ptop)", "v(xdut.gop)",
           "v(xdut.gon)", "v(xdut.gnp)", "v(xdut.gnn)"]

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
set wr_singlescale
set wr_vecnames
option klu
op
echo sink_vdsat $&@m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
stop after {points}
tran {step} {stop} 0 {step}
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


def read_data(path, fewest):
    """Rows of time and the written vectors, in the order of COLUMNS."""
    try:
        columns = read_columns(pathlib.Path(path), COLUMNS, fewest)
    except ColumnError as error:
        raise ValueError(str(error)) from None
    return [list(row) for row in zip(*columns)]


def figures(rows, bits, lead_bits):
    """Figures over the PRBS part in mV and percent, against the operating point at 0 s."""
    if not rows or rows[0][0] != 0:
        raise ValueError("the run does not start at its operating point")
    end = len(bits) * BIT
    if rows[-1][0] < end * (1 - 1e-9):
        raise ValueError(f"the run stops at {rows[-1][0] * 1e9:g} ns, "
                         f"before the end of its bits at {end * 1e9:g} ns")
    static = rows[0]
    start = lead_bits * BIT
    data = [row for row in rows if row[0] >= start]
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


def deck(corner, netlist, bits, data):
    text, settings = header(corner)
    stop = len(bits) * BIT
    return DECK.format(corner=corner, header=text, netlist=netlist, pwl=pwl(bits, settings["vdd"]),
                       points=time_points(stop, STEP), step=f"{STEP:g}", stop=stop, data=data)


def run(corner, workdir, lead_bits, data_bits, source):
    workdir.mkdir(parents=True, exist_ok=True)
    spinit(workdir)
    netlist = workdir / "lvds_tx_probe.spice"
    netlist.write_text(probe_netlist(pathlib.Path(source).read_text()))
    bits = pattern(lead_bits, data_bits)
    data = workdir / f"{corner}.txt"
    data.unlink(missing_ok=True)
    output = run_deck(workdir / f"{corner}.sp", deck(corner, netlist, bits, data), BACKSTOP)
    match = re.search(r"^sink_vdsat (\S+)", output, re.M)
    if not match:
        raise RuntimeError(f"no sink saturation voltage at {corner}")
    # every step is at most STEP long, so a whole run has at least this many points
    rows = read_data(data, int(len(bits) * BIT / STEP))
    result_figures = figures(rows, bits, lead_bits)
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
