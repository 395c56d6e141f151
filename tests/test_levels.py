import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "studies"))
import levels  # noqa: E402

OUTPUT = """level von 0.306
level ptop 2.383
level vdd 3.3
level source_vdsat -0.453
level off_switch -1.81e-21
level on_switch -0.00318
level nbot 0.979
level sink_vdsat 0.512
"""


def test_figures_in_mv_ua_and_ma():
    result = levels.parse(OUTPUT)
    assert result["von"] == pytest.approx(306)
    assert result["source_headroom"] == pytest.approx(917)
    assert result["source_vdsat"] == pytest.approx(453)
    assert result["off_switch_ua"] == pytest.approx(1.81e-15)
    assert result["on_switch_ma"] == pytest.approx(3.18)
    assert result["sink_vds"] == pytest.approx(979)


def test_missing_level_fails():
    text = "\n".join(line for line in OUTPUT.splitlines() if "ptop" not in line)
    with pytest.raises(ValueError):
        levels.parse(text)


def test_garbled_level_fails():
    with pytest.raises(ValueError):
        levels.parse(OUTPUT.replace("level vdd 3.3", "level vdd three"))
