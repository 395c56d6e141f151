import argparse
import json
import pathlib

import pytest

from bolvod import sizes, trust

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trust"
NETLIST = ROOT / "design" / "lvds_tx" / "lvds_tx.spice"
# the netlist that the case table's predictions were taken from
CASE_NETLIST = CASES / "lvds_tx.spice"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"

# values that print exactly in the six digits of ngspice
SIMULATED = {"id": 3.2e-3, "gm": 9.1e-3, "gds": 2.9e-2, "vdsat": 0.21}


def printed(devices, outp=1.4086, outn=1.0856, model=NMOS):
    """Operating points of both states as ngspice prints them."""
    lines = ["Circuit: lvds_tx operating point of the trust check", "No. of Data Rows : 1"]
    for din in trust.STATES:
        high, low = (outp, outn) if din else (outn, outp)
        lines += [f"trust din {din}", f"v(outp) = {high:e}", f"v(outn) = {low:e}"]
        for name, figures in devices.items():
            for figure in trust.PRINTED:
                lines.append(f"{trust.vector(name, model, figure)} = {figures[figure]:e}")
    return "\n".join(lines) + "\n"


def table(**predicted):
    devices = {
        "xmn2": {"model": "nfet_g5v0d10v5", "finger_width": 5, "l": 0.5, "nf": 20, "source": "bolvod"},
        "xmp1": {"model": "pfet_g5v0d10v5", "finger_width": 5, "l": 0.5, "nf": 20, "source": "hand"},
    }
    for name, value in predicted.items():
        devices[name]["predicted"] = value
    return sizes.parse(json.dumps({"about": "test", "cell": "lvds_tx", "devices": devices}))


def differences(predicted, simulated=SIMULATED, state=1):
    states = trust.parse(printed({"xmn2": simulated}), ["xmn2"])
    return trust.compare({"xmn2": trust.Prediction("xmn2", state, predicted)}, states)


def compared(figures=SIMULATED):
    return {figure: figures[figure] for figure in trust.COMPARED}


def refused(call, *words):
    with pytest.raises(trust.TrustError) as error:
        call()
    for word in words:
        assert word in str(error.value)


# differences

@pytest.mark.parametrize("figure", trust.COMPARED)
@pytest.mark.parametrize("offset, missed", [
    (0.099, False), (-0.099, False), (0.101, True), (-0.101, True), (0.1, False), (-0.1, False),
])
def test_difference_bound(figure, offset, missed):
    predicted = compared()
    predicted[figure] *= 1 + offset
    found = {difference.figure: difference for difference in differences(predicted)}
    assert found[figure].relative == pytest.approx(offset)
    assert found[figure].missed is missed
    assert not any(difference.missed for name, difference in found.items() if name != figure)


def test_difference_is_of_the_magnitude():
    negative = {figure: -value for figure, value in SIMULATED.items()}
    states = trust.parse(printed({"xmp1": negative}, model=PMOS), ["xmp1"])
    found = trust.compare({"xmp1": trust.Prediction("xmp1", 1, compared())}, states)
    assert [difference.relative for difference in found] == [0, 0, 0]


def test_difference_in_the_state_of_din():
    states = trust.parse(printed({"xmn2": SIMULATED}), ["xmn2"])
    low = trust.State(0, 1.0856, 1.4086, {"xmn2": dict(SIMULATED, id=1.6e-3)})
    found = trust.compare({"xmn2": trust.Prediction("xmn2", 0, compared())}, {1: states[1], 0: low})
    assert found[0].figure == "id" and found[0].simulated == 1.6e-3
    assert found[0].relative == pytest.approx(1.0)


def test_zero_simulated_figure():
    refused(lambda: differences(compared(), dict(SIMULATED, gm=0.0)), "xmn2", "gm", "zero")


# the operating point

def test_parse_both_states():
    states = trust.parse(printed({"xmn2": SIMULATED}), ["xmn2"])
    assert states[1].outp == 1.4086 and states[0].outn == 1.4086
    assert states[0].devices["xmn2"] == SIMULATED


def test_parse_empty_output():
    refused(lambda: trust.parse("", ["xmn2"]), "no operating point")


def test_parse_missing_figure():
    text = printed({"xmn2": SIMULATED})
    text = "\n".join(line for line in text.splitlines() if "[vdsat]" not in line)
    refused(lambda: trust.parse(text, ["xmn2"]), "xmn2", "vdsat", "missing")


def test_parse_missing_output_voltage():
    text = printed({"xmn2": SIMULATED}).replace("v(outn) = ", "v(outn) ", 1)
    refused(lambda: trust.parse(text, ["xmn2"]), "v(outn)", "missing")


@pytest.mark.parametrize("garbled", ["3.2e-3x", "nan", "inf"])
def test_parse_garbled_figure(garbled):
    text = printed({"xmn2": SIMULATED}).replace("[id] = 3.200000e-03", f"[id] = {garbled}", 1)
    refused(lambda: trust.parse(text, ["xmn2"]), "xmn2", "id", garbled)


def test_parse_duplicated_figure():
    text = printed({"xmn2": SIMULATED})
    line = next(line for line in text.splitlines() if "[gm]" in line)
    text = text.replace(line, f"{line}\n{line}", 1)
    refused(lambda: trust.parse(text, ["xmn2"]), "xmn2", "gm", "twice")


def test_parse_state_printed_twice():
    text = printed({"xmn2": SIMULATED})
    refused(lambda: trust.parse(text + text, ["xmn2"]), "din 1", "twice")


def test_sized_device_missing_from_the_operating_point():
    refused(lambda: trust.parse(printed({"xmn2": SIMULATED}), ["xmn2", "xmn9"]), "xmn9", "missing")


def test_sized_device_missing_from_the_netlist():
    sized = table(xmn2={"tt": compared()}).devices
    extra = sizes.Table("lvds_tx", "test", {"xmn9": sized["xmn2"]})
    prediction = {"xmn9": trust.Prediction("xmn9", 1, compared())}
    refused(lambda: trust.models(prediction, extra, NETLIST), "xmn9", "no such instance")


def test_models_from_the_netlist():
    sized = table(xmn2={"tt": compared()})
    assert trust.models(trust.predictions(sized), sized, CASE_NETLIST) == {"xmn2": NMOS}


# the loop

def state(din, outp, outn):
    return trust.State(din, outp, outn, {})


def test_loop_settled():
    trust.check_loop({1: state(1, 1.44, 1.14), 0: state(0, 1.12, 1.42)})


@pytest.mark.parametrize("outp, outn", [(1.47, 1.15), (1.34, 1.02)])
def test_loop_common_mode_off(outp, outn):
    refused(lambda: trust.check_loop({1: state(1, outp, outn), 0: state(0, 1.0856, 1.4086)}),
            "din 1", "common mode", "did not settle")


def test_loop_wrong_sign():
    refused(lambda: trust.check_loop({1: state(1, 1.4086, 1.0856), 0: state(0, 1.4086, 1.0856)}),
            "din 0", "sign of DIN")


# predictions

def test_prediction_default_state_is_din_high():
    found = trust.predictions(table(xmn2={"tt": compared()}))
    assert found["xmn2"].state == 1
    assert found["xmn2"].figures == compared()


def test_prediction_of_din_low():
    found = trust.predictions(table(xmn2={"tt": dict(compared(), din=0), "headroom_sf": compared()}))
    assert found["xmn2"].state == 0


def test_hand_entries_are_not_compared():
    assert list(trust.predictions(table(xmn2={"tt": compared()}))) == ["xmn2"]


def test_prediction_of_another_corner_refused():
    refused(lambda: trust.predictions(table(xmn2={"ss_hot": compared()})), "xmn2", "ss_hot", "tt")


def test_prediction_of_another_corner_refused_by_run(tmp_path, capsys):
    path = tmp_path / "sizes.json"
    path.write_text(sizes.dumps(table(xmn2={"ss_hot": compared()})))
    status = trust.run(path, NETLIST, CASES / "pending", CASES / "values.csv", tmp_path / "run")
    assert status == 1
    error = capsys.readouterr().err
    assert "xmn2" in error and "ss_hot" in error
    assert not (tmp_path / "run").exists()


def test_sized_device_without_prediction():
    refused(lambda: trust.predictions(table()), "xmn2", "no prediction")


def test_prediction_lacking_a_figure():
    figures = compared()
    figures.pop("vdsat")
    refused(lambda: trust.predictions(table(xmn2={"tt": figures})), "xmn2", "vdsat")


def test_prediction_of_an_unknown_state():
    refused(lambda: trust.predictions(table(xmn2={"tt": dict(compared(), din=2)})), "xmn2", "din")


def test_no_sized_device(tmp_path, capsys):
    document = json.loads((CASES / "sizes.json").read_text())
    for entry in document["devices"].values():
        entry["source"] = "hand"
        entry.pop("predicted", None)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(document))
    status = trust.run(path, CASE_NETLIST, CASES / "pending", CASES / "values.csv", tmp_path / "run")
    assert status == 1
    assert "no MOS device sized by bolvod" in capsys.readouterr().err


# worst difference

def difference(device, figure, relative):
    return trust.Difference(device, 1, figure, 1.0 + relative, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference(order):
    rows = [
        difference("xmn1", "id", 0.03), difference("xms", "id", -0.07),
        difference("xmn1", "gm", 0.09), difference("xms", "gm", 0.02),
        difference("xmn1", "vdsat", -0.01), difference("xms", "vdsat", 0.015),
    ][::order]
    found = trust.worst(rows)
    assert (found["id"].device, found["gm"].device, found["vdsat"].device) == ("xms", "xmn1", "xms")
    assert found["id"].relative == pytest.approx(-0.07)


# pending

def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return trust.read_pending(path)


ROWS = """# open items

lvds_tx:spec:idd            the eye400 bench is not written yet
bolvod:trust:xmn2:id        the switch is sized at its headroom corner
bolvod:trust:xms:*          the sink is sized from the ss_hot table
"""


def test_pending_rows(tmp_path):
    assert [key for key, _ in pending(tmp_path, ROWS)] == [
        "lvds_tx:spec:idd", "bolvod:trust:xmn2:id", "bolvod:trust:xms:*"]


def test_pending_row_without_reason(tmp_path):
    refused(lambda: pending(tmp_path, "bolvod:trust:*\n"), "line 1", "no reason")


def test_pending_missing(tmp_path):
    refused(lambda: trust.read_pending(tmp_path / "pending"), "pending list")


@pytest.mark.parametrize("key, pattern", [
    ("bolvod:trust:xmn2:id", "bolvod:trust:xmn2:id"),
    ("bolvod:trust:xms:vdsat", "bolvod:trust:xms:*"),
    ("bolvod:trust:xmn2:gm", None),
    ("bolvod:trust:sigma_iout", None),
])
def test_pending_match(tmp_path, key, pattern):
    assert trust.listed_by(key, pending(tmp_path, ROWS)) == pattern


def test_misses_listed_and_not(tmp_path):
    rows = [difference("xmn2", "id", 0.2), difference("xms", "gm", -0.15), difference("xmn2", "gm", 0.12),
            difference("xmn2", "vdsat", 0.05)]
    sigma = trust.Sigma(0.01, 320.0, 1.6, 40)
    found = trust.misses(rows, sigma, pending(tmp_path, ROWS))
    assert [(miss.key, miss.listed_by) for miss in found] == [
        ("bolvod:trust:xmn2:id", "bolvod:trust:xmn2:id"),
        ("bolvod:trust:xms:gm", "bolvod:trust:xms:*"),
        ("bolvod:trust:xmn2:gm", None),
        ("bolvod:trust:sigma_iout", None),
    ]


# sigma

MEANS = [319.0, 321.0] * 20


@pytest.mark.parametrize("ratio, missed", [
    (1.499, False), (1.5, False), (1.501, True),
    (1 / 1.5 * 1.001, False), (1 / 1.5, False), (1 / 1.5 * 0.999, True),
])
def test_sigma_ratio(ratio, missed):
    sampled = trust.sigma_check(1.0, MEANS).sampled
    sigma = trust.sigma_check(ratio * sampled / 320.0, MEANS)
    assert sigma.vod == pytest.approx(320.0)
    assert sigma.ratio == pytest.approx(ratio)
    assert sigma.missed is missed


def test_sigma_is_sample_deviation():
    sigma = trust.sigma_check(0.01, [318.0, 320.0, 322.0])
    assert sigma.sampled == pytest.approx(2.0)
    assert sigma.predicted == pytest.approx(3.2)


def test_sample_means_of_the_case():
    means = trust.sample_means(CASES / "values.csv")
    assert len(means) == 40
    assert means[0] == pytest.approx(320.115)


def values(tmp_path, edit):
    lines = (CASES / "values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_samples_39(tmp_path):
    path = values(tmp_path, lambda lines: [line for line in lines if ",tt sample 40," not in line])
    refused(lambda: trust.sample_means(path), "39", "not 40")


def test_samples_41(tmp_path):
    extra = ["vod_mc,tt sample 41,320.1,mV,layout", "vod_mc,tt sample 41,320.13,mV,layout"]
    refused(lambda: trust.sample_means(values(tmp_path, lambda lines: lines + extra)), "41", "not 40")


def test_sample_garbled_value(tmp_path):
    path = values(tmp_path, lambda lines: [line.replace(",320.13,", ",320.1e,") for line in lines])
    refused(lambda: trust.sample_means(path), "line 7", "320.1e")


def test_sample_with_one_value(tmp_path):
    def edit(lines):
        index = next(index for index, line in enumerate(lines) if ",tt sample 5," in line)
        return lines[:index] + lines[index + 1:]
    refused(lambda: trust.sample_means(values(tmp_path, edit)), "sample 5", "1 values")


def test_sample_unit(tmp_path):
    path = values(tmp_path, lambda lines: [line.replace(",mV,", ",V,") for line in lines])
    refused(lambda: trust.sample_means(path), "unit")


def test_values_missing(tmp_path):
    refused(lambda: trust.sample_means(tmp_path / "values.csv"), "cannot read")


def test_values_without_header(tmp_path):
    refused(lambda: trust.sample_means(values(tmp_path, lambda lines: lines[1:])), "header")


def test_sigma_prediction_missing():
    refused(lambda: trust.sigma_iout(table(xmn2={"tt": compared()})), "xms", "sigma iout")


# deck and command

def test_deck():
    text = trust.deck({"xms": NMOS}, NETLIST, ROOT / "benches" / "nodeset.inc", "/kit/sky130.lib.spice")
    lines = text.splitlines()
    assert ".lib /kit/sky130.lib.spice tt" in lines and ".temp 27" in lines
    assert f".include {NETLIST}" in lines
    assert ".param vdd=3.3 din_level=1" in lines
    assert "xdut vdd vss din vref outp outn lvds_tx" in lines and "rload outp outn 100" in lines
    assert lines.index("alterparam din_level=0") < lines.index("echo trust din 0")
    assert lines.count("op") == 2
    assert f"@m.xdut.xms.m{NMOS}[gds]" in text


def test_register():
    top = argparse.ArgumentParser()
    trust.register(top.add_subparsers(dest="command"))
    arguments = top.parse_args(["trust", "--values", "values.csv"])
    assert arguments.sizes == "design/lvds_tx/sizes.json"
    assert arguments.netlist == "design/lvds_tx/lvds_tx.spice"
    assert arguments.pending == "signoff/pending"
    assert arguments.values == "values.csv"
    assert arguments.work == "build/trust"
    assert arguments.run is trust.command


# end to end with ngspice

def test_trust_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    status = trust.run(CASES / "sizes.json", CASE_NETLIST, CASES / "pending", CASES / "values.csv", tmp_path / "run")
    output = capsys.readouterr()
    assert status == 0, output.out + output.err
    assert "misses: none" in output.out and "trust PASS" in output.out
    assert (tmp_path / "run" / "deck.sp").is_file()


def test_trust_reports_a_miss(tmp_path, monkeypatch, capsys):
    document = json.loads((CASES / "sizes.json").read_text())
    document["devices"]["xms"]["predicted"]["tt"]["gm"] *= 1.2
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(document))
    monkeypatch.chdir(ROOT)
    status = trust.run(path, CASE_NETLIST, CASES / "pending", CASES / "values.csv", tmp_path / "run")
    output = capsys.readouterr()
    assert status == 1, output.out + output.err
    misses = [line.split() for line in output.out.splitlines() if line.startswith("  bolvod:trust:")]
    assert [words[0] for words in misses] == ["bolvod:trust:xms:gm"]
    assert misses[0][1].startswith("+20.0") and output.out.rstrip().endswith(
        f"1 of 1 misses are not in {CASES / 'pending'}")
    assert "not listed" in " ".join(misses[0])


def test_size_unlike_the_netlist_fails(tmp_path, capsys):
    document = json.loads((CASES / "sizes.json").read_text())
    document["devices"]["xms"]["nf"] = 191
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(document))
    status = trust.run(path, CASE_NETLIST, CASES / "pending", CASES / "values.csv", tmp_path / "run")
    assert status == 1
    assert "xms: the netlist places" in capsys.readouterr().err
