"""Eye diagram of the eye400 bench at tt, from the raw file of its last run."""

import argparse
import functools
import importlib.util
import pathlib
import sys

import numpy as np

from bolvod.plot import pyplot

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "eye_post.py"
# the run of the last signoff run first, then the one that signoff sim leaves
RUNS = (
    pathlib.Path("build/signoff/lvds_tx/spec/eye400/tt"),
    pathlib.Path("build/signoff/lvds_tx.sim.eye400/spec/eye400/tt"),
)
FILE_NAME = "eye400-tt.png"


@functools.cache
def eye_post():
    spec = importlib.util.spec_from_file_location("eye_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def last_run(folders=RUNS):
    """The log of the first of folders that holds a run.log and an eye.raw, or None."""
    for folder in folders:
        if (folder / "run.log").is_file() and (folder / "eye.raw").is_file():
            return folder / "run.log"
    return None


def diagram(run, waves, path, title):
    """Two bits of OUTP - OUTN from each measured bit on, as benches/eye_post.py folds them."""
    post = eye_post()
    phases, samples, sent = post.fold(run, waves)
    heights = post.heights(samples, sent)
    best = int(np.argmax(heights))

    # each trace runs on into the next bit, so that the eye shows whole between two crossings
    span = np.concatenate((phases, phases + run["bit"])) * 1e12
    figure, axes = pyplot.subplots(figsize=(9, 5))
    for first, second in zip(samples[:-1], samples[1:]):
        axes.plot(span, np.concatenate((first, second)) * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)

    low = samples[~sent, best].max() * 1e3
    high = samples[sent, best].min() * 1e3
    for offset in (0, run["bit"]):
        x = (phases[best] + offset) * 1e12
        axes.plot([x, x], [low, high], color="tab:red", linewidth=1.5)
    axes.set(
        xlabel="time from the nominal crossing (ps)",
        ylabel="OUTP - OUTN (mV)",
        title=f"{title}, eye height {heights[best] * 1e3:.1f} mV at {phases[best] * 1e12:.0f} ps",
    )
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bolvod.eye", description=__doc__)
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--log", help="run.log of an eye400 run, by default that of the last run at tt")
    arguments = parser.parse_args(argv)

    log = pathlib.Path(arguments.log) if arguments.log else last_run()
    if log is None:
        places = " or ".join(str(folder) for folder in RUNS)
        print(f"eye: no eye400 run at tt with an eye.raw in {places}; run signoff first", file=sys.stderr)
        return 1
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    post = eye_post()
    try:
        run, waves = post.load(log)
        path = diagram(run, waves, out / FILE_NAME, "eye400 at tt")
    except (OSError, post.BenchError) as error:
        print(f"eye: {log}: {error}", file=sys.stderr)
        return 1
    print(f"read {log.parent / run['raw']}")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
