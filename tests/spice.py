import importlib.util
import os
import pathlib
import re
import subprocess

from bolvod import kit

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "design" / "lvds_tx" / "lvds_tx.spice"
# time points of each bench transient, three times the 3263 of the edges bench at tt
BENCH_POINTS = 10000


def kit_library():
    return kit.library()


def instances(path=NETLIST):
    """Instance lines of the lvds_tx subcircuit as (name, nets, model, parameters)."""
    found = []
    inside = False
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "lvds_tx"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        positional = [word for word in words if "=" not in word]
        parameters = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        found.append((positional[0], positional[1:-1], positional[-1], parameters))
    return found


def kit_spinit(workdir):
    pathlib.Path(workdir, ".spiceinit").write_text(kit.spinit() + kit.NO_TRANSIENT_OP)


def expand(lines):
    """Deck lines with the project's includes written out, so that their tran lines get a point limit."""
    expanded = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            expanded += expand((ROOT / words[1].removeprefix("$ROOT/")).read_text().splitlines())
        else:
            expanded.append(line)
    return expanded


def run_bench(bench, corner, workdir, netlist=NETLIST, points=BENCH_POINTS, backstop=600):
    """Runs a bench deck on the schematic with plain ngspice and returns its output."""
    deck_lines = expand(pathlib.Path(bench).read_text().splitlines())
    deck = [
        deck_lines[0],
        f".lib {kit_library()} {corner}",
        f".include {netlist}",
        ".param vdd=3.3",
        kit.ITERATION_LIMITS.strip(),
    ]
    for line in deck_lines[1:]:
        # a reset clears the point limit, so it is set again before every transient
        if re.match(r"\s*tran\s", line, re.I):
            deck.append(f"stop after {points}")
        deck.append(line)
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kit_spinit(workdir)
    (workdir / "deck.sp").write_text("\n".join(deck) + "\n")
    # the decks include project files as $ROOT/..., the project's root as signoff sets it
    environment = dict(os.environ, ROOT=str(ROOT))
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True,
            timeout=backstop, env=environment,
        )
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {backstop} s on {bench} in {workdir}") from None
    output = result.stdout + result.stderr
    (workdir / "run.log").write_text(output)
    failure = kit.failure(output) or (result.returncode and f"exit code {result.returncode}")
    if failure:
        raise RuntimeError(f"ngspice failed on {bench} ({failure}):\n{output[-2000:]}")
    return output


def load_module(name, path):
    """A bench post script or study, imported from its file."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_at_head(bench, workdir):
    """Runs a bench at tt on the schematic of HEAD, whatever the work tree holds.

    Returns the short hash of HEAD and the ngspice output.
    """
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout

    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / "lvds_tx.spice"
    netlist.write_text(git("show", f"HEAD:{NETLIST.relative_to(ROOT)}"))
    commit = git("rev-parse", "--short", "HEAD").strip()
    return commit, run_bench(ROOT / "benches" / bench, "tt", workdir, netlist=netlist)


def prbs7_bits(count):
    """Bits sent by q7 of a register q1..q7 from the all-ones seed, q1 fed with q7 xor q6."""
    register = [1] * 7
    bits = []
    for _ in range(count):
        bits.append(register[6])
        register = [register[6] ^ register[5]] + register[:6]
    return bits
