import argparse
import json
import pathlib
import re

import pytest

from bolvod import kit, resistors, sizes
from bolvod.resistors import ResistorError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "resistors"
BUILT = ROOT / "build" / "tables" / resistors.FILE_NAME


def orthogonal(lengths):
    """A pattern with no part along 1 or l, so that adding it leaves the least-squares line alone."""
    count = len(lengths)
    mean = sum(lengths) / count
    centred = [length - mean for length in lengths]
    squares = [length * length for length in lengths]
    mean_square = sum(squares) / count
    slope = sum(c * s for c, s in zip(centred, squares)) / sum(c * c for c in centred)
    return [s - mean_square - slope * c for s, c in zip(squares, centred)]


def perturbed(residual):
    """Ohms of the line 150 + 113.9 l, bent so that its largest relative residual is exactly the one given."""
    lengths = resistors.LENGTHS
    line = [150.0 + 113.9 * length for length in lengths]
    pattern = orthogonal(lengths)
    scale = residual / max(abs(p) / value for p, value in zip(pattern, line))
    return [value + scale * p for value, p in zip(line, pattern)]


def case(edit=None):
    document = json.loads((CASES / "table.json").read_text())
    if edit:
        edit(document)
    return document


def refused(tmp_path, document, *words):
    path = tmp_path / "res_high_po.json"
    path.write_text(json.dumps(document))
    with pytest.raises(ResistorError) as error:
        resistors.load(path)
    assert str(path) in str(error.value)
    for word in words:
        assert word in str(error.value)


# the fit

def test_fit_recovers_a_known_line():
    lengths = resistors.LENGTHS
    line = resistors.fit(lengths, [143.226 + 113.9005 * length for length in lengths])
    assert line["end"] == pytest.approx(143.226, rel=1e-9)
    assert line["per_um"] == pytest.approx(113.9005, rel=1e-12)
    assert line["residual"] < 1e-12


def test_fit_keeps_the_line_under_a_bend_without_part_along_it():
    line = resistors.fit(resistors.LENGTHS, perturbed(5e-4))
    assert line["end"] == pytest.approx(150.0, rel=1e-9)
    assert line["per_um"] == pytest.approx(113.9, rel=1e-9)
    assert line["residual"] == pytest.approx(5e-4, rel=1e-6)


def test_residual_just_inside_the_limit_passes():
    line = resistors.fit(resistors.LENGTHS, perturbed(resistors.RESIDUAL_LIMIT * 0.999))
    assert line["residual"] < resistors.RESIDUAL_LIMIT


def test_residual_just_past_the_limit_fails():
    with pytest.raises(ResistorError, match="not linear"):
        resistors.fit(resistors.LENGTHS, perturbed(resistors.RESIDUAL_LIMIT * 1.001))


def test_fit_needs_three_lengths():
    with pytest.raises(ResistorError, match="three or more"):
        resistors.fit([5.0, 12.0], [700.0, 1500.0])


# the ngspice output

def test_parse_reads_every_temperature():
    count = len(resistors.units())
    blocks = []
    for temperature in (-40, 27):
        blocks.append(f"temperature {temperature}")
        blocks += [f"v(n{index}) = {1e-3 * (index + 1):e}" for index in range(count)]
    found = resistors.parse("\n".join(blocks) + "\n", (-40, 27), "run")
    assert found[27][4] == pytest.approx(5000.0)


def test_parse_refuses_a_missing_unit():
    count = len(resistors.units())
    lines = ["temperature 27"] + [f"v(n{index}) = 1e-3" for index in range(count - 1)]
    with pytest.raises(kit.KitError, match="lacks node voltages"):
        resistors.parse("\n".join(lines) + "\n", (27,), "run")


def test_parse_refuses_a_missing_temperature():
    count = len(resistors.units())
    lines = ["temperature 27"] + [f"v(n{index}) = 1e-3" for index in range(count)]
    with pytest.raises(kit.KitError, match="not at"):
        resistors.parse("\n".join(lines) + "\n", (-40, 27), "run")


# loading

def test_case_reads():
    table = resistors.load(CASES / "table.json")
    expected = 100.0 + round(300 / 2.85 * 1.1 * (1 + 1e-3 * 98), 6) * 25.6
    assert table.resistance("2p85", 25.6, "high", 125) == pytest.approx(expected, rel=1e-12)


def test_temperature_off_the_sweep_is_refused():
    table = resistors.load(CASES / "table.json")
    with pytest.raises(ResistorError, match="no point at 85 C"):
        table.resistance("2p85", 25.6, "nominal", 85)


def test_unknown_level_and_section_are_refused():
    table = resistors.load(CASES / "table.json")
    with pytest.raises(ResistorError, match="no resistance level"):
        table.resistance("2p85", 25.6, "typical", 27)
    with pytest.raises(ResistorError, match="no section"):
        table.resistance("3p00", 25.6, "nominal", 27)


def test_length_off_the_sweep_is_refused():
    table = resistors.load(CASES / "table.json")
    with pytest.raises(ResistorError, match="outside the swept"):
        table.resistance("2p85", 200, "nominal", 27)


def test_missing_file(tmp_path):
    with pytest.raises(ResistorError, match="cannot read") as error:
        resistors.load(tmp_path / "res_high_po.json")
    assert str(tmp_path) in str(error.value)


def test_garbled_file():
    with pytest.raises(ResistorError, match="is not JSON") as error:
        resistors.load(CASES / "garbled.json")
    assert "garbled.json" in str(error.value)


def test_wrong_format(tmp_path):
    refused(tmp_path, case(lambda d: d.update(format="bolvod-res_high_po-0")), "format")


def test_missing_header_field(tmp_path):
    refused(tmp_path, case(lambda d: d.pop("lengths")), "missing lengths")


def test_missing_section(tmp_path):
    refused(tmp_path, case(lambda d: d["points"]["low"]["-40"].pop("5p73")), "missing section 5p73")


def test_missing_point(tmp_path):
    refused(tmp_path, case(lambda d: d["points"]["high"].pop("125")), "high point at 125 C")


def test_missing_level(tmp_path):
    refused(tmp_path, case(lambda d: d["points"].pop("nominal")), "nominal points")


@pytest.mark.parametrize("field", resistors.FIELDS)
def test_missing_field(tmp_path, field):
    refused(tmp_path, case(lambda d: d["points"]["nominal"]["27"]["2p85"].pop(field)), "lacks", field)


@pytest.mark.parametrize("value", [-113.9, 0, "113.9", None])
def test_bad_per_um(tmp_path, value):
    refused(tmp_path, case(lambda d: d["points"]["nominal"]["27"]["2p85"].update(per_um=value)), "per_um")


def test_negative_end(tmp_path):
    refused(tmp_path, case(lambda d: d["points"]["low"]["27"]["0p35"].update(end=-1.0)), "end", "not positive")


def test_residual_past_the_limit_in_the_file(tmp_path):
    refused(tmp_path, case(lambda d: d["points"]["low"]["27"]["0p35"].update(residual=2e-3)), "residual")


def test_infinite_value(tmp_path):
    document = case()
    path = tmp_path / "res_high_po.json"
    path.write_text(json.dumps(document).replace('"end": 100.0', '"end": Infinity', 1))
    with pytest.raises(ResistorError, match="not a finite number"):
        resistors.load(path)


def test_register_adds_the_command():
    top = argparse.ArgumentParser()
    resistors.register(top.add_subparsers(dest="command"))
    arguments = top.parse_args(["resistors", "--out", "elsewhere"])
    assert arguments.out == "elsewhere" and arguments.run is resistors.command
    assert top.parse_args(["resistors"]).out == "build/tables"


# the built table

def kit_per_um(section_width, temperature):
    """Ohm per um of a res_high_po body at tt and nominal res, from the kit's own files."""
    continuous = kit.library().parent / "continuous"
    parameters = (continuous / "parameters_res_nom.spice").read_text()
    found = re.search(r"sw_sky130_fd_pr__res_high_po_rs = \{([0-9.]+)\+corner_factor\*([-0-9.]+)\}", parameters)
    assert found, "no sheet resistance of res_high_po in parameters_res_nom.spice"
    sheet = float(found.group(1)) + float(found.group(2))

    models = (continuous / "models_resistors.spice").read_text()
    start = models.index(".subckt  sky130_fd_pr__res_high_po ")
    body = models[start:models.index(".ends sky130_fd_pr__res_high_po", start)]
    found = re.search(r"rbody_dw = \{([-0-9.e]+)\+sw_polycd\*2e6\}", body)
    assert found, "no rbody_dw in the res_high_po model"
    assert "weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}" in body
    # sw_polycd is 0 at tt without process variation
    width = section_width + float(found.group(1)) - 0.0672 * max(0.69 - section_width, 0)
    assert re.search(r"rbody rb r1 rbody_model w = \{weff\} l = \{leff\}", body)

    coefficients = {}
    for name in ("tc1", "tc2"):
        found = re.search(rf"{name}sky130_fd_pr__res_generic_pobody= ([-0-9.e]+)", models)
        assert found, f"no {name} of the poly body"
        coefficients[name] = float(found.group(1))
    found = re.search(r"tnom = (\d+)", body)
    assert found, "no tnom of rbody_model"
    delta = temperature - float(found.group(1))
    return sheet / width * (1 + coefficients["tc1"] * delta + coefficients["tc2"] * delta**2)


def test_built_per_um_of_2p85_is_the_kit_sheet_over_its_effective_width():
    assert BUILT.is_file(), f"{BUILT} is missing; run the resistors build first"
    table = resistors.load(BUILT)
    per_um = table.line("2p85", "nominal", 27)["per_um"]
    # 1e-4 tells the effective width of 2.849 um from the drawn 2.85 um
    assert per_um == pytest.approx(kit_per_um(2.85, 27), rel=1e-4)


def test_built_table_orders_its_levels_and_holds_its_header():
    assert BUILT.is_file(), f"{BUILT} is missing; run the resistors build first"
    document = json.loads(BUILT.read_text())
    assert document["library"] == str(kit.library())
    assert document["temperatures"] == list(resistors.TEMPERATURES)
    assert document["sections"] == list(sizes.RESISTOR_SECTIONS)
    table = resistors.load(BUILT)
    for temperature in resistors.TEMPERATURES:
        for section in sizes.RESISTOR_SECTIONS:
            low, nominal, high = (table.resistance(section, 10, level, temperature) for level in resistors.LEVELS)
            assert low < nominal < high
