import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

from spice import run_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cmfb.sp"
POST = ROOT / "benches" / "cmfb_post.py"
STUDY = ROOT / "studies" / "loop_ac.py"

sys.path.insert(0, str(ROOT / "studies"))

spec = importlib.util.spec_from_file_location("loop_ac", STUDY)
loop_ac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_ac)

# The bench reads 1.3 to 2 degrees and 3 to 6 % above the broken loop at every locked
# corner, because the response hardly shows the amplifier's mirror pole near 80 MHz.
# 5 degrees and 15 % hold that with room and still catch a crossover off by a factor of 2.
MARGIN_TOLERANCE = 5
UGF_TOLERANCE = 0.15


def bench_figures(workdir):
    run_bench(BENCH, "tt", workdir)
    result = subprocess.run([sys.executable, str(POST), str(workdir / "run.log")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        rows.setdefault(name, []).append(float(value))
    return dict(zip(("high", "low"), zip(rows["phase_margin"], rows["ugf_mhz"])))


def study_figures(workdir):
    result = subprocess.run([sys.executable, str(STUDY), "--workdir", str(workdir)],
                            capture_output=True, text=True, cwd=ROOT, timeout=900)
    assert result.returncode == 0, result.stderr
    rows = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] in ("high", "low"):
            ugf, margin = float(words[1]), float(words[2])
            rows[words[0]] = (margin, ugf)
    assert set(rows) == {"high", "low"}, result.stdout
    return rows


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    return bench_figures(folder / "bench"), study_figures(folder / "ac")


@pytest.mark.parametrize("state", ["high", "low"])
def test_bench_margin_follows_the_broken_loop(figures, state):
    bench, study = figures
    assert bench[state][0] == pytest.approx(study[state][0], abs=MARGIN_TOLERANCE)


@pytest.mark.parametrize("state", ["high", "low"])
def test_bench_crossover_follows_the_broken_loop(figures, state):
    bench, study = figures
    assert bench[state][1] == pytest.approx(study[state][1], rel=UGF_TOLERANCE)


def run_study(tmp_path, *arguments, env=None):
    return subprocess.run([sys.executable, str(STUDY), "--workdir", str(tmp_path), *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=env, timeout=900)


def test_netlist_without_the_amplifier_input_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    lines = []
    for line in (ROOT / "design" / "lvds_tx" / "lvds_tx.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] == "xma1":
            words[2] = "vref"
            line = " ".join(words)
        lines.append(line)
    netlist.write_text("\n".join(lines) + "\n")
    result = run_study(tmp_path, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "xma1" in result.stderr
    assert result.stdout == ""


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt lvds_tx VDD VSS DIN VREF OUTP OUTN\n"
                       "xma1 cd1 vcm ctail VSS nokit_nfet w=5 l=1\n"
                       ".ends\n")
    result = run_study(tmp_path, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert result.stdout == ""


def test_missing_kit_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_study(tmp_path, env=env)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_loop_gain_that_never_falls_through_1_fails():
    frequencies = [1e3 * 10 ** (step / 10) for step in range(60)]
    with pytest.raises(loop_ac.StudyError, match="never falls"):
        loop_ac.loop_figures(frequencies, [complex(0, -1e9 / frequency) for frequency in frequencies])


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "loop_din1"
    path.write_text("".join(f" {1e3 * step:.6e} 1.0 0.5 1.0 0.0\n" for step in range(1, 20))
                    .replace("0.5", "0.x5", 1))
    with pytest.raises(loop_ac.StudyError, match="unreadable"):
        loop_ac.read_complex(path, 2)
