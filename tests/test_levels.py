import sys

import pytest

from bolvod import kit
from spice import ROOT, run_bench

sys.path.insert(0, str(ROOT / "studies"))
import corners  # noqa: E402
import levels  # noqa: E402

OUTPUT = """level von 0.306
level ptop 2.383
level vdd 3.3
level source_vdsat -0.453
level off_switch -1.81e-21
level on_switch -0.00318
level nbot 0.979
level sink_vdsat 0.512
level pbias 2.14
level mcg 2.10
level clamp_vth 0.95
"""


def test_figures_in_mv_ua_and_ma():
    result = levels.parse(OUTPUT)
    assert result["von"] == pytest.approx(306)
    assert result["source_headroom"] == pytest.approx(917)
    assert result["source_vdsat"] == pytest.approx(453)
    assert result["off_switch_ua"] == pytest.approx(1.81e-15)
    assert result["on_switch_ma"] == pytest.approx(3.18)
    assert result["sink_vds"] == pytest.approx(979)
    assert result["clamp_off"] == pytest.approx(910)


def test_clamp_margin_takes_the_gate_above_the_source():
    # gate and source swapped would read 990 mV
    swapped = OUTPUT.replace("level pbias 2.14", "level pbias 2.10").replace(
        "level mcg 2.10", "level mcg 2.14")
    assert levels.parse(swapped)["clamp_off"] == pytest.approx(990)


def test_missing_level_fails():
    text = "\n".join(line for line in OUTPUT.splitlines() if "ptop" not in line)
    with pytest.raises(ValueError):
        levels.parse(text)


def test_garbled_level_fails():
    with pytest.raises(ValueError):
        levels.parse(OUTPUT.replace("level vdd 3.3", "level vdd three"))


def test_an_operating_point_at_tt(tmp_path):
    result = levels.run("tt", tmp_path)
    assert 250 < result["von"] < 400
    assert result["source_headroom"] > result["source_vdsat"]
    deck = (tmp_path / "tt.sp").read_text().splitlines()
    assert deck[1] == kit.ITERATION_LIMITS.strip()


# a switch whose current flips at 0.5 V across a tiny capacitor, which no time step resolves
CHATTER = """chattering switch
vin in 0 pulse(0 1 1n 1n 1n 5n 10n)
rin in a 1k
bswitch a 0 i = v(a) > 0.5 ? 1m : -1m
ca a 0 1f
.control
{limit}
tran 10p 20n 0 10p {start}
.endc
.end
"""


def test_a_run_past_its_point_limit_fails(tmp_path):
    corners.spinit(tmp_path)
    deck = CHATTER.format(limit="stop after 4000", start="uic")
    with pytest.raises(RuntimeError, match="limit of 4000 time points"):
        corners.run_deck(tmp_path / "chatter.sp", deck, 60)


def test_an_operating_point_that_cannot_be_found_fails_without_a_transient_op(tmp_path):
    corners.spinit(tmp_path)
    with pytest.raises(RuntimeError, match="operating point could not be simulated"):
        corners.run_deck(tmp_path / "chatter.sp", CHATTER.format(limit="", start=""), 60)
    assert "Transient op started" not in (tmp_path / "chatter.log").read_text()


def test_a_run_past_its_clock_fails_clearly(tmp_path):
    corners.spinit(tmp_path)
    deck = CHATTER.format(limit="", start="uic")
    with pytest.raises(RuntimeError, match=r"ngspice ran past 1 s on .*chatter\.sp"):
        corners.run_deck(tmp_path / "chatter.sp", deck, 1)


def test_a_bench_is_held_to_its_point_limit_after_every_reset(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("two resets\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"
                     ".control\nforeach run 1 2\nreset\ntran 10p 20n\nend\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="limit of 50 time points"):
        run_bench(bench, "tt", tmp_path / "run", points=50)
    assert (tmp_path / "run" / "run.log").read_text().count("condition met") == 2


@pytest.mark.parametrize("output, reason", [
    ("1 : condition met: stop  after 12\ntran simulation interrupted\n",
     "stopped at its limit of 12 time points"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", "Timestep too small"),
    ("tran simulation(s) aborted\n", "simulation(s) aborted"),
    ("Note: a\nError: measure  t20  :  out of interval\n", "Error: measure  t20  :  out of interval"),
    ("Circuit: levels\nNo. of Data Rows : 1\n", None),
])
def test_failure_names_what_stopped_a_run(output, reason):
    assert kit.failure(output) == reason
