import math
import sys

import pytest

from spice import NETLIST, ROOT, load_module

sys.path.insert(0, str(ROOT / "studies"))
import corners  # noqa: E402

powerup = load_module("powerup", ROOT / "studies" / "powerup.py")

STEP = 10e-9
TIMES = [index * STEP for index in range(1001)]
BAND = powerup.dc_post.BAND


def waveform(final, off_until, offset=0.01):
    return [final + offset if time < off_until else final for time in TIMES]


def crossing(until, offset):
    """Where the dc post puts the exit from the band, between the last sample off and the next."""
    return until - STEP + STEP * (offset - BAND) / offset


@pytest.mark.parametrize("vod_until, vos_until", [(4e-6, 6e-6), (6e-6, 4e-6)])
def test_settle_is_the_later_of_vod_and_vos(vod_until, vos_until):
    vod, vos, settle = powerup.settled(TIMES, waveform(0.32, vod_until),
                                       waveform(1.25, vos_until), 1e-6)
    assert vod == pytest.approx(0.32)
    assert vos == pytest.approx(1.25)
    assert settle == pytest.approx(crossing(6e-6, 0.01) - 1e-6)


def test_settle_counts_from_the_last_ramp():
    _, _, settle = powerup.settled(TIMES, waveform(0.32, 0), waveform(1.25, 0), 2e-6)
    assert settle == pytest.approx(0, abs=1e-15)


def test_an_excursion_during_the_ramp_is_not_counted():
    _, _, settle = powerup.settled(TIMES, waveform(0.32, 1.5e-6), waveform(1.25, 1.5e-6), 2e-6)
    assert settle == pytest.approx(0, abs=1e-15)


def test_band_edge():
    # 1 uV inside the 1 mV band, and 1 uV outside it
    _, _, inside = powerup.settled(TIMES, waveform(0.32, 5e-6, BAND - 1e-6), waveform(1.25, 0), 0)
    _, _, outside = powerup.settled(TIMES, waveform(0.32, 5e-6, BAND + 1e-6), waveform(1.25, 0), 0)
    assert inside == 0
    assert outside == pytest.approx(crossing(5e-6, BAND + 1e-6))


def test_a_start_that_never_settles_fails():
    moving = [0.32 + 0.01 * (index % 2) for index in range(len(TIMES))]
    with pytest.raises(powerup.StudyError, match="not settled"):
        powerup.settled(TIMES, moving, waveform(1.25, 0), 0)


def test_a_run_that_stops_before_the_last_ramp_ends_fails():
    with pytest.raises(powerup.StudyError, match="before the end of the last ramp"):
        powerup.settled(TIMES, waveform(0.32, 0), waveform(1.25, 0), TIMES[-1] + STEP)


def write_data(path, rows, names="time vod vos"):
    path.write_text(names + "\n" + "".join(f"{time:.6e} {vod:.6e} {vos:.6e}\n" for time, vod, vos in rows))


def test_data_is_read_through_its_column_names(tmp_path):
    rows = [(time, 0.32, 1.25) for time in TIMES[:5]]
    write_data(tmp_path / "powerup_fast", rows)
    times, vods, voss = powerup.read_data(tmp_path / "powerup_fast", 5)
    assert times == pytest.approx(TIMES[:5])
    assert vods == pytest.approx([0.32] * 5)
    assert voss == pytest.approx([1.25] * 5)


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("renamed", "does not start with the columns"),
    ("garbled", "unreadable line"),
    ("short", "only 4 points"),
])
def test_a_missing_or_garbled_data_file_fails(tmp_path, case, message):
    path = tmp_path / "powerup_fast"
    rows = [(time, 0.32, 1.25) for time in TIMES[:4]]
    if case == "renamed":
        write_data(path, rows, "time vos vod")
    elif case == "garbled":
        write_data(path, rows)
        path.write_text(path.read_text() + "4e-08 0.32\n")
    elif case == "short":
        write_data(path, rows)
    with pytest.raises(powerup.StudyError, match=message):
        powerup.read_data(path, 5)


def test_the_fast_case_settles_within_its_point_limit(tmp_path):
    powerup.spinit(tmp_path)
    vod, vos, settle = powerup.run_case(tmp_path, "tt", NETLIST, "fast", 1e-6, None)
    assert 0.25 < vod < 0.40
    assert vos == pytest.approx(1.25, abs=0.01)
    assert 0 < settle < 10e-6
    deck = (tmp_path / "fast.sp").read_text()
    points = math.ceil(corners.POINTS_PER_STEP * 11e-6 / 20e-9)
    assert f"stop after {points}\ntran 2e-08 1.1e-05 0 2e-08 uic\n" in deck
