import shutil
import subprocess

import pytest

from bolvod import netlist, sizes
from spice import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert {patch.stem for patch in PATCHES} == {
        "cmfb_swap", "sink_l_half", "sense_short", "rref_long", "bridge_gates_swapped",
        "netlist_edited", "sizes_not_adopted", "sizes_hand_edited", "predriver_overlap_lost"}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_design(patch, tmp_path):
    for folder in ("design", "templates"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(
        ["patch", "-p1", "--dry-run", "-i", str(patch)],
        cwd=tmp_path, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_leaves_netlist_and_render_apart(patch, tmp_path):
    for folder in ("design", "templates"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    table = sizes.load(tmp_path / "design" / "lvds_tx" / "sizes.json")
    render = netlist.render(table, tmp_path / "templates" / "lvds_tx.spice.j2")
    committed = (tmp_path / "design" / "lvds_tx" / "lvds_tx.spice").read_text()
    clean = (ROOT / "design" / "lvds_tx" / "lvds_tx.spice").read_text()
    # a size or template fault changes the render, which its build adopts; an edit of the netlist does not,
    # and a hand edit of the table comes with its render
    if patch.stem == "netlist_edited":
        assert committed != clean and render == clean
    elif patch.stem == "sizes_hand_edited":
        assert committed != clean and render == committed
    else:
        assert committed == clean and render != clean
