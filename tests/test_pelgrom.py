import argparse
import json
import math
import pathlib
import random
import re
import statistics

import pytest

from bolvod import kit, pelgrom
from bolvod.pelgrom import PelgromError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pelgrom"
BUILT = ROOT / "build" / "tables" / pelgrom.FILE_NAME
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
AREAS = [2.5, 20.0, 120.0, 400.0]


def bent(residual):
    """Sigmas of A = 8 mV um over AREAS, alternately high and low, whose fit has exactly the residual given."""
    # alternate factors 1 + x and 1 - x give a residual of sqrt(2 (q - 1) / q) with q = sqrt(1 + x^2)
    q = 1 / (1 - residual**2 / 2)
    x = math.sqrt(q * q - 1)
    return [8e-3 * (1 + x * (-1) ** index) / math.sqrt(area) for index, area in enumerate(AREAS)]


def square_law(count, sigma_vt, sigma_beta, seed=7):
    """Figures of instances of ID = K beta (VOV - dVT)^2, with their known shifts."""
    draw = random.Random(seed)
    figures = []
    for _ in range(count):
        shift = draw.gauss(0, sigma_vt)
        beta = 1 + draw.gauss(0, sigma_beta)
        overdrive = 0.5 - shift
        figures.append({"vth": 0.8 + shift, "id": 1e-4 * beta * overdrive**2, "gm": 2e-4 * beta * overdrive})
    return figures


def case(edit=None):
    document = json.loads((CASES / "table.json").read_text())
    if edit:
        edit(document)
    return document


def refused(tmp_path, document, *words):
    path = tmp_path / "pelgrom.json"
    path.write_text(json.dumps(document))
    with pytest.raises(PelgromError) as error:
        pelgrom.load(path)
    assert str(path) in str(error.value)
    for word in words:
        assert word in str(error.value)


# the fit

def test_fit_recovers_a_known_coefficient():
    result = pelgrom.fit(AREAS, [8.2e-3 / math.sqrt(area) for area in AREAS])
    assert result["value"] == pytest.approx(8.2e-3, rel=1e-12)
    assert result["residual"] < 1e-12


def test_fit_residual_of_a_known_bend():
    result = pelgrom.fit(AREAS, bent(0.1))
    assert result["residual"] == pytest.approx(0.1, rel=1e-9)
    assert result["value"] == pytest.approx(8e-3 / (1 - 0.1**2 / 2), rel=1e-9)


def test_residual_just_inside_the_limit_passes():
    result = pelgrom.fit(AREAS, bent(pelgrom.RESIDUAL_LIMIT * 0.999))
    assert result["residual"] < pelgrom.RESIDUAL_LIMIT


def test_residual_just_past_the_limit_fails():
    with pytest.raises(PelgromError, match="not Pelgrom-like"):
        pelgrom.fit(AREAS, bent(pelgrom.RESIDUAL_LIMIT * 1.001))


def test_fit_refuses_a_zero_sigma():
    with pytest.raises(PelgromError, match="cannot be fitted"):
        pelgrom.fit(AREAS, [1e-3, 1e-3, 0.0, 1e-3])


def test_spread_separates_vt_from_beta():
    figures = square_law(4000, 5e-3, 1e-2)
    spread = pelgrom.mos_spread(figures)
    shifts = [entry["vth"] - 0.8 for entry in figures]
    assert spread["sigma_vt"] == pytest.approx(statistics.stdev(shifts), rel=1e-9)
    # 4000 draws leave the sample sigma some 1 % off the one drawn
    assert spread["sigma_beta"] == pytest.approx(1e-2, rel=0.05)
    assert abs(spread["correlation"]) < 0.1


def test_spread_without_beta_mismatch_is_near_zero():
    spread = pelgrom.mos_spread(square_law(4000, 5e-3, 0.0))
    assert spread["sigma_beta"] < 1e-3


def test_shared_draws_are_refused():
    figures = square_law(10, 5e-3, 1e-2)
    figures[3] = dict(figures[5])
    with pytest.raises(PelgromError, match="afresh"):
        pelgrom.mos_spread(figures)


# the ngspice output

def test_parse_refuses_a_missing_instance():
    model = kit.device(NFET).model
    lines = [f"v(g{area}) = 1.3" for area in range(len(pelgrom.MOS_AREAS))]
    for index in range(pelgrom.INSTANCES * len(pelgrom.MOS_AREAS) - 1):
        for name, value in (("vth", 0.8), ("id", 1e-4), ("gm", 4e-4)):
            lines.append(f"@m.x{index}.m{model}[{name}] = {value}")
    with pytest.raises(kit.KitError, match="lacks figures"):
        pelgrom.parse_mos("\n".join(lines) + "\n", "run")


def test_parse_refuses_a_missing_resistor():
    lines = [f"v(n{index}) = 1e-3" for index in range(pelgrom.INSTANCES * len(pelgrom.RESISTOR_AREAS) - 1)]
    with pytest.raises(kit.KitError, match="lacks node voltages"):
        pelgrom.parse_resistors("\n".join(lines) + "\n", "run")


# loading

def test_case_reads():
    table = pelgrom.load(CASES / "table.json")
    assert table.sigma_vt(NFET, 10, 2) == pytest.approx(0.008 / math.sqrt(20))
    assert table.sigma_beta(PFET, 40, 10) == pytest.approx(0.003 / 20)
    assert table.sigma_r(2.85, 25.6) == pytest.approx(0.025 / math.sqrt(2.85 * 25.6))


def test_unknown_device_and_bad_size_are_refused():
    table = pelgrom.load(CASES / "table.json")
    with pytest.raises(PelgromError, match="no MOS device"):
        table.sigma_vt("nokit", 10, 2)
    with pytest.raises(PelgromError, match="no MOS device"):
        table.sigma_vt("res_high_po", 10, 2)
    with pytest.raises(PelgromError, match="not a positive length"):
        table.sigma_r(2.85, 0)


def test_missing_file(tmp_path):
    with pytest.raises(PelgromError, match="cannot read") as error:
        pelgrom.load(tmp_path / "pelgrom.json")
    assert str(tmp_path) in str(error.value)


def test_garbled_file():
    with pytest.raises(PelgromError, match="is not JSON") as error:
        pelgrom.load(CASES / "garbled.json")
    assert "garbled.json" in str(error.value)


def test_wrong_format(tmp_path):
    refused(tmp_path, case(lambda d: d.update(format="bolvod-pelgrom-0")), "format")


@pytest.mark.parametrize("field", pelgrom.HEADER_FIELDS)
def test_missing_header_field(tmp_path, field):
    refused(tmp_path, case(lambda d: d.pop(field)), f"missing {field}")


def test_missing_device(tmp_path):
    refused(tmp_path, case(lambda d: d["coefficients"].pop(PFET)), PFET)


def test_missing_coefficient(tmp_path):
    refused(tmp_path, case(lambda d: d["coefficients"][NFET].pop("a_beta")), NFET, "lacks a_beta")


def test_missing_resistor(tmp_path):
    refused(tmp_path, case(lambda d: d["coefficients"]["res_high_po"].pop("a_r")), "lacks a_r")


def test_missing_value(tmp_path):
    refused(tmp_path, case(lambda d: d["coefficients"][NFET]["a_vt"].pop("value")), "a_vt value is missing")


@pytest.mark.parametrize("value", [-0.008, "0.008", True])
def test_bad_value(tmp_path, value):
    refused(tmp_path, case(lambda d: d["coefficients"][NFET]["a_vt"].update(value=value)), "a_vt value")


def test_non_finite_value(tmp_path):
    path = tmp_path / "pelgrom.json"
    path.write_text(json.dumps(case()).replace('"value": 0.012', '"value": NaN', 1))
    with pytest.raises(PelgromError, match="not a finite number"):
        pelgrom.load(path)


def test_residual_past_the_limit_in_the_file(tmp_path):
    refused(tmp_path, case(lambda d: d["coefficients"]["res_high_po"]["a_r"].update(residual=0.3)), "residual")


def test_register_adds_the_command():
    top = argparse.ArgumentParser()
    pelgrom.register(top.add_subparsers(dest="command"))
    arguments = top.parse_args(["pelgrom", "--out", "elsewhere"])
    assert arguments.out == "elsewhere" and arguments.run is pelgrom.command
    assert top.parse_args(["pelgrom"]).out == "build/tables"


# the built table

def kit_vt_mismatch(device):
    text = (kit.library().parent / "continuous" / "models_global.spice").read_text()
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device} = ([-0-9.e]+)", text)
    assert found, f"no sw_mm_vth0 of {device} in models_global.spice"
    return float(found.group(1))


@pytest.mark.parametrize("device", [NFET, PFET])
def test_built_vt_mismatch_is_the_kit_s(device):
    assert BUILT.is_file(), f"{BUILT} is missing; run the pelgrom build first"
    table = pelgrom.load(BUILT)
    assert table.coefficients[device]["a_vt"] == pytest.approx(kit_vt_mismatch(device), rel=0.25)


def test_built_table_holds_its_header():
    assert BUILT.is_file(), f"{BUILT} is missing; run the pelgrom build first"
    document = json.loads(BUILT.read_text())
    assert document["section"] == "tt_mm" and document["temperature"] == 27
    assert document["instances"] == pelgrom.INSTANCES
    assert document["library"] == str(kit.library())
    assert len(document["areas"][NFET]) >= 3 and len(document["areas"]["res_high_po"]) >= 3
