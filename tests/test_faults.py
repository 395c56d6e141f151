import shutil
import subprocess

import pytest

from spice import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert {patch.stem for patch in PATCHES} == {
        "cmfb_swap", "sink_l_half", "sense_short", "rref_long", "bridge_gates_swapped"}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_netlist(patch, tmp_path):
    shutil.copytree(ROOT / "design", tmp_path / "design")
    result = subprocess.run(
        ["patch", "-p1", "--dry-run", "-i", str(patch)],
        cwd=tmp_path, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
