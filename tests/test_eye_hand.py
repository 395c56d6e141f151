import math
import subprocess
import sys

import pytest

from bolvod import kit
from spice import NETLIST, ROOT, instances, run_bench

VENV_PYTHON = ROOT / ".venv" / "bin" / "python"
BIT = 2.5e-9
# transitions in one PRBS7 period of 127 bits
TRANSITIONS = 64
# gate oxide of the 5 V devices (11.4 nm) and a drain junction per um of width
COX = 3.03e-15
JUNCTION = 1.0e-15
# nets of the pre-driver, whose charge comes from VDD at every rising edge
PREDRIVER = {"x0", "d1", "d2", "e1", "e2", "d1d", "d2d", "pa", "pax", "na", "nax", "pn", "pny",
             "nn", "nny", "gop", "gon", "gnp", "gnn"}
VON = 0.31

STATIC = """supply current at rest
.lib {library} tt
.include {netlist}
vdd vdd 0 3.3
vref vref 0 1.25
vdin din 0 {din}
xdut vdd 0 din vref outp outn lvds_tx
rload outp outn 100
cloadp outp 0 2p
cloadn outn 0 2p
.control
op
print -i(vdd)
.endc
.end
"""


def figures(text):
    rows = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        rows.setdefault(name, []).append(float(value))
    return rows


def post(script, log, python=sys.executable):
    result = subprocess.run([str(python), str(ROOT / "benches" / script), str(log)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


@pytest.fixture(scope="module")
def eye(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("eye400")
    run_bench(ROOT / "benches" / "eye400.sp", "tt", workdir, points=100000)
    return post("eye_post.py", workdir / "run.log", python=VENV_PYTHON)


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("edges")
    run_bench(ROOT / "benches" / "edges.sp", "tt", workdir)
    return post("edges_post.py", workdir / "run.log")


def static_current(workdir, din):
    deck = STATIC.format(library=kit.library(), netlist=NETLIST, din=din)
    output = kit.run_ngspice(deck, workdir)
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("-i(vdd)")]
    assert len(values) == 1, output[-2000:]
    return values[0]


def switched_charge():
    """Charge per pair of transitions that the pre-driver draws from VDD, from gate areas and drain widths."""
    capacitance = {}
    for name, nets, model, parameters in instances():
        if "fet" not in model:
            continue
        drain, gate, source, _ = nets
        width, length = float(parameters["w"]), float(parameters["l"])
        if gate in PREDRIVER:
            capacitance[gate] = capacitance.get(gate, 0) + COX * width * length
        for net in {drain, source}:
            if net in PREDRIVER:
                capacitance[net] = capacitance.get(net, 0) + JUNCTION * width
    return sum(value * (3.3 - VON if net in ("gop", "gon") else 3.3) for net, value in capacitance.items())


def test_eye_height_against_twice_vod_less_settling(eye, edges, tmp_path):
    run_bench(ROOT / "benches" / "dc.sp", "tt", tmp_path / "dc")
    vod = min(post("dc_post.py", tmp_path / "dc" / "run.log")["vod"])
    # a single pole: 20 to 80% is ln 4 time constants, and the eye's centre lies half a bit after the crossing
    tau = max(edges["rise"] + edges["fall"]) * 1e-12 / math.log(4)
    expected = 2 * vod * (1 - math.exp(-(BIT / 2) / tau))
    # 5% fails a reading doubled or halved, and an eye read at an edge instead of its centre
    assert eye["eye_height"][0] == pytest.approx(expected, rel=0.05)


def test_idd_against_static_current_and_predriver_charge(eye, tmp_path):
    static = (static_current(tmp_path / "high", 3.3) + static_current(tmp_path / "low", 0)) / 2
    dynamic = switched_charge() * TRANSITIONS / 2 / (127 * BIT)
    expected = (static + dynamic) * 1e3
    # the pre-driver is about a seventh of idd, so 10% holds its estimate and still fails a factor of 2
    assert eye["idd"][0] == pytest.approx(expected, rel=0.10)
    # its own share is held within a factor of 1.5 either way, since the junction per um of width is a guess
    assert 1 / 1.5 < (eye["idd"][0] * 1e-3 - static) / dynamic < 1.5


def test_eye_width_within_bit_less_one_edge(eye, edges):
    edge = (sum(edges["rise"]) / len(edges["rise"]) + sum(edges["fall"]) / len(edges["fall"])) / 2
    # a settled pattern moves the crossings by far less than one 20 to 80% edge
    assert BIT * 1e12 - edge <= eye["eye_width"][0] <= BIT * 1e12


def test_bench_and_data_study_read_the_same_common_mode_and_sink(eye, tmp_path):
    sys.path.insert(0, str(ROOT / "studies"))
    import transitions

    study = transitions.run("tt", tmp_path, 16, 127, NETLIST)
    # the study steps at 10 ps and the bench at up to 100 ps, which read vos_pp 3.1 mV lower on the
    # extracted netlist at tt; a halved or doubled reading still falls outside
    assert eye["vos_pp"][0] == pytest.approx(study["vos_pp"], rel=0.15)
    assert eye["sink_vds_min"][0] == pytest.approx(study["nbot_min"], abs=10)
