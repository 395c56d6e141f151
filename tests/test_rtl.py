import re
import subprocess

import numpy as np
import pytest
from spicelib import RawRead

from bolvod import kit
from spice import ROOT, prbs7_bits

BITS = 127
BIT = 2.5e-9
VHIGH = 3.3
# time points of the source transient, about five times the 4091 of a run of 127 bits
POINTS = 20000
BUILD = ROOT / "build" / "rtl"


def parse_bits(text, count):
    if not re.fullmatch(rf"[01]{{{count}}}\n?", text):
        raise ValueError(f"expected one line of {count} bits, got {text[:300]!r}")
    return [int(character) for character in text.strip()]


def mismatches(reference, candidate):
    if len(reference) != len(candidate):
        raise ValueError(f"{len(reference)} bits against {len(candidate)}")
    return [index for index, (want, got) in enumerate(zip(reference, candidate)) if want != got]


def assert_same(reference, candidate, names):
    wrong = mismatches(reference, candidate)
    listed = ", ".join(f"bit {index}: {reference[index]} against {candidate[index]}" for index in wrong[:10])
    assert not wrong, f"{names} differ at {len(wrong)} of {len(reference)} bits ({listed})"


def vvp_bits(count):
    result = subprocess.run(
        ["vvp", "-n", str(BUILD / "prbs7_tb.vvp"), f"+bits={count}"],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, f"vvp failed:\n{result.stdout}{result.stderr}"
    return parse_bits(result.stdout, count)


@pytest.fixture(scope="module")
def rtl_bits():
    result = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"make rtl failed:\n{result.stdout}{result.stderr}"
    return parse_bits((BUILD / "prbs7_bits.txt").read_text(), BITS)


@pytest.fixture(scope="module")
def xspice_bits(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("prbs7_source")
    stop = BITS * BIT
    deck = f"""prbs7_source, {BITS} bits
{kit.ITERATION_LIMITS.strip()}
* the clock of the eye benches, whose first edge comes half a bit after the start
vcontrol control 0 0.5
aclock control clock source_clock
.model source_clock d_osc(cntl_array=[0 1] freq_array=[{1 / BIT:g} {1 / BIT:g}] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)
xsource clock out prbs7_source vhigh={VHIGH:g} edge=100p
.include {ROOT / "benches" / "prbs7.inc"}
.control
set num_threads=1
stop after {POINTS}
tran 10p {stop:g} 0 {BIT / 10:g}
write prbs7.raw v(out)
.endc
.end
"""
    (workdir / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True, timeout=300,
        )
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past 300 s in {workdir}") from None
    output = result.stdout + result.stderr
    (workdir / "run.log").write_text(output)
    failure = kit.failure(output) or (result.returncode and f"exit code {result.returncode}")
    assert not failure, f"ngspice failed in {workdir} ({failure}):\n{output[-2000:]}"

    raw = RawRead(str(workdir / "prbs7.raw"), traces_to_read="*", dialect="ngspice", verbose=False)
    # compressed LTspice files carry some times with a minus sign, so only magnitudes are used
    time = np.abs(np.asarray(raw.get_axis(), dtype=float))
    out = np.asarray(raw.get_trace("v(out)").get_wave(), dtype=float)
    assert np.all(np.diff(time) >= 0), "the time axis of the raw file is not monotonic"
    assert time[-1] >= stop * (1 - 1e-9), f"the raw file ends at {time[-1]:g} s, before {stop:g} s"

    # bit k is sent from (k - 1/2) BIT on, and bit 0 from the start
    levels = np.interp((np.arange(BITS) + 0.25) * BIT, time, out)
    bits = []
    for index, level in enumerate(levels):
        if abs(level) < 0.05 * VHIGH:
            bits.append(0)
        elif abs(level - VHIGH) < 0.05 * VHIGH:
            bits.append(1)
        else:
            raise AssertionError(f"bit {index} of the XSPICE source is at {level:.3f} V, neither 0 nor {VHIGH} V")
    return bits


def test_rtl_matches_model(rtl_bits):
    assert_same(prbs7_bits(BITS), rtl_bits, "model and RTL")


def test_xspice_source_matches_rtl_and_model(xspice_bits, rtl_bits):
    assert_same(prbs7_bits(BITS), xspice_bits, "model and XSPICE source")
    assert_same(rtl_bits, xspice_bits, "RTL and XSPICE source")


def test_one_flipped_bit_is_reported_with_its_index():
    reference = prbs7_bits(BITS)
    for index in (0, 6, 63, BITS - 1):
        flipped = list(reference)
        flipped[index] ^= 1
        assert mismatches(reference, flipped) == [index]
        with pytest.raises(AssertionError, match=rf"at 1 of {BITS} bits \(bit {index}: "):
            assert_same(reference, flipped, "reference and copy")


def test_bit_line_is_parsed_strictly():
    good = "".join(map(str, prbs7_bits(BITS)))
    assert parse_bits(good + "\n", BITS) == prbs7_bits(BITS)
    for text in ("", good[:-1] + "\n", good + "0\n", good + "\n" + good + "\n", good.replace("0", "x", 1),
                 good + "\nprbs7_tb.v:37: $finish called at 320000 (1s)\n"):
        with pytest.raises(ValueError):
            parse_bits(text, BITS)
    with pytest.raises(ValueError):
        mismatches(prbs7_bits(BITS), prbs7_bits(BITS - 1))


def test_rtl_repeats_every_127_bits_and_no_sooner(rtl_bits):
    bits = vvp_bits(2 * BITS)
    assert_same(rtl_bits, bits[:BITS], "the 127-bit run and the start of the 254-bit run")
    assert_same(bits[:BITS], bits[BITS:], "the first and second 127 bits")
    shorter = [period for period in range(1, BITS) if bits[period:period + BITS] == bits[:BITS]]
    assert not shorter, f"the sequence also repeats after {shorter} bits"
