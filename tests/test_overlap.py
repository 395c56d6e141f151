import subprocess
import sys

import pytest

from spice import NETLIST, ROOT, instances, load_module

sys.path.insert(0, str(ROOT / "studies"))

import corners  # noqa: E402

overlap = load_module("overlap", ROOT / "studies" / "overlap.py")

BRIDGE = """.subckt lvds_tx VDD VSS DIN VREF OUTP OUTN
xmc1 ptop mcg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=110 l=0.5 nf=22
xmc2 ptop mcg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=110 l=0.5 nf=22
xmp1 OUTP gop ptop VDD sky130_fd_pr__pfet_g5v0d10v5 w=155 l=0.5 nf=31
xmp2 OUTN gon ptop VDD sky130_fd_pr__pfet_g5v0d10v5 w=155 l=0.5 nf=31
xcp VSS ptop VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=10 nf=48
.ends
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.strip()}


def fake_ngspice(monkeypatch, stdout):
    def run(arguments, **options):
        return subprocess.CompletedProcess(arguments, 0, stdout=stdout, stderr="")
    monkeypatch.setattr(corners.subprocess, "run", run)


# netlist variants

@pytest.mark.parametrize("word, halved", [
    ("w=240", "w=120"), ("nf=48", "nf=24"), ("w=5", "w=2.5"), ("l=10", "l=10"), ("ptop", "ptop"),
])
def test_halving_touches_width_and_fingers_only(word, halved):
    assert overlap._halve(word) == halved


def test_halving_an_odd_finger_count_fails():
    with pytest.raises(ValueError, match="do not split"):
        overlap._halve("nf=47")


def test_joined_variant_probes_each_source_into_ptop():
    found = lines_of(overlap.variant_netlist(BRIDGE, "joined"))
    assert found["xmc1"].split()[1] == "mcd1"
    assert found["xmc2"].split()[1] == "mcd2"
    assert found["vprobe1"] == "vprobe1 mcd1 ptop 0"
    assert found["vprobe2"] == "vprobe2 mcd2 ptop 0"
    assert found["xmp1"].split()[3] == "ptop" and found["xmp2"].split()[3] == "ptop"
    assert found["xcp"] == lines_of(BRIDGE)["xcp"]


def test_split_variant_gives_each_leg_its_drain_and_half_the_reservoir():
    found = lines_of(overlap.variant_netlist(BRIDGE, "split"))
    assert found["vprobe1"] == "vprobe1 mcd1 ptop1 0"
    assert found["vprobe2"] == "vprobe2 mcd2 ptop2 0"
    assert found["xmp1"].split()[3] == "ptop1"
    assert found["xmp2"].split()[3] == "ptop2"
    assert "xcp" not in found
    for index in ("1", "2"):
        assert found[f"xcp{index}"] == (
            f"xcp{index} VSS ptop{index} VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=10 nf=24")


def test_the_schematic_has_what_the_variants_edit():
    found = {name: (nets, parameters) for name, nets, _, parameters in instances(NETLIST)}
    assert [found[name][0][0] for name in ("xmc1", "xmc2")] == ["ptop", "ptop"]
    assert [found[name][0][2] for name in ("xmp1", "xmp2")] == ["ptop", "ptop"]
    assert found["xcp"][0][1] == "ptop"
    assert int(found["xcp"][1]["nf"]) % 2 == 0


def test_split_variant_without_the_reservoir_fails():
    text = "\n".join(line for line in BRIDGE.splitlines() if not line.startswith("xcp"))
    with pytest.raises(ValueError, match="no drain reservoir"):
        overlap.variant_netlist(text, "split")


# the result line

@pytest.mark.parametrize("variant", ["joined", "split"])
def test_run_reads_currents_in_ma_and_common_mode_in_mv(monkeypatch, tmp_path, variant):
    fake_ngspice(monkeypatch, "ngspice-45 done\nresult itotal_pp 3.22e-03 3.17e-03 vos_pp 1.2837 1.2163\n")
    current_max, current_min, vos_pp = overlap.run(variant, tmp_path)
    assert (current_max, current_min) == pytest.approx((3.22, 3.17))
    assert vos_pp == pytest.approx(67.4)
    assert "vprobe2" in (tmp_path / f"lvds_tx_{variant}.spice").read_text()


def test_run_without_a_result_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "ngspice-45 done\n")
    with pytest.raises(SystemExit, match="no result from the joined run"):
        overlap.run("joined", tmp_path)


def test_run_with_an_ngspice_error_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Error: no such vector v.xdut.vprobe1#branch\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        overlap.run("joined", tmp_path)


def test_run_with_a_garbled_result_fails(monkeypatch, tmp_path):
    # ngspice leaves the variable name in place when a vector is missing
    fake_ngspice(monkeypatch, "result itotal_pp 3.22e-03 3.17e-03 vos_pp $&vos_max 1.2163\n")
    with pytest.raises(ValueError):
        overlap.run("joined", tmp_path)


def test_run_with_a_result_that_is_not_finite_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "result itotal_pp nan 3.17e-03 vos_pp 1.2837 1.2163\n")
    with pytest.raises(ValueError, match="not a number"):
        overlap.run("joined", tmp_path)


def test_run_without_the_schematic_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "result itotal_pp 3.22e-03 3.17e-03 vos_pp 1.2837 1.2163\n")
    monkeypatch.setattr(overlap, "ROOT", tmp_path / "nowhere")
    with pytest.raises(FileNotFoundError):
        overlap.run("joined", tmp_path)
