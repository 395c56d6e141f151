import sys

import pytest

from spice import ROOT, load_module

sys.path.insert(0, str(ROOT / "studies"))

powerup = load_module("powerup", ROOT / "studies" / "powerup.py")

STEP = 10e-9
TIMES = [index * STEP for index in range(1001)]


def waveform(final, off_until, offset=0.01):
    return [final + offset if time < off_until else final for time in TIMES]


@pytest.mark.parametrize("vod_until, vos_until", [(4e-6, 6e-6), (6e-6, 4e-6)])
def test_settle_is_the_later_of_vod_and_vos(vod_until, vos_until):
    vod, vos, settle = powerup.settled(TIMES, waveform(0.32, vod_until),
                                       waveform(1.25, vos_until), 1e-6)
    assert vod == pytest.approx(0.32)
    assert vos == pytest.approx(1.25)
    assert settle == pytest.approx(6e-6 - STEP - 1e-6)


def test_settle_counts_from_the_last_ramp():
    _, _, settle = powerup.settled(TIMES, waveform(0.32, 0), waveform(1.25, 0), 2e-6)
    assert settle == 0


def test_band_edge():
    # 0.9 mV off stays inside the 1 mV band, 1.1 mV does not
    _, _, inside = powerup.settled(TIMES, waveform(0.32, 5e-6, 0.0009), waveform(1.25, 0), 0)
    _, _, outside = powerup.settled(TIMES, waveform(0.32, 5e-6, 0.0011), waveform(1.25, 0), 0)
    assert inside == 0
    assert outside == pytest.approx(5e-6 - STEP)


def test_a_start_that_never_settles_fails():
    moving = [0.32 + 0.01 * (index % 2) for index in range(len(TIMES))]
    with pytest.raises(powerup.StudyError, match="not settled"):
        powerup.settled(TIMES, moving, waveform(1.25, 0), 0)
