import dataclasses
import json
import math

import pytest

from bolvod import corners, lookup, pelgrom, resistors, sizes, sizing, spec
from spice import ROOT

TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "lvds_tx.limits.toml"
SPEC = ROOT / "specs" / "lvds_tx.yaml"
COMMITTED = ROOT / "design" / "lvds_tx" / "sizes.json"


@pytest.fixture(scope="module")
def kit():
    return {
        "library": lookup.Library(TABLES, LIMITS),
        "resistors": resistors.load(TABLES / resistors.FILE_NAME),
        "pelgrom": pelgrom.load(TABLES / pelgrom.FILE_NAME),
        "hand": sizes.load(COMMITTED),
    }


def sized(kit, hand=None, **changes):
    targets = dict(spec.load(SPEC), **changes)
    sizer = sizing.Sizer(targets, hand or kit["hand"], kit["library"], kit["resistors"], kit["pelgrom"],
                         spec.headroom_corners(targets), LIMITS)
    return sizer.run(), sizer


@pytest.fixture(scope="module")
def design(kit):
    return sized(kit)


def counts(table):
    return {name: (table.devices[name].l, table.devices[name].count) for name in sizing.SIZED}


def refused(kit, *words, hand=None, **changes):
    with pytest.raises(sizing.SizingError) as error:
        sized(kit, hand=hand, **changes)
    for word in words:
        assert word in str(error.value)


# the sink against its formulas

def test_output_current_is_vod_over_the_load_and_sense_resistors(design):
    _, sizer = design
    targets = spec.load(SPEC)
    load = 1 / (1 / targets["output.load"] + 1 / (2 * targets["output.sense_resistance"]))
    assert load == pytest.approx(99.517, rel=1e-4)
    assert sizer.i_out == pytest.approx(targets["output.vod"] / load, rel=1e-9)


def test_mirror_ratio_is_the_output_current_over_the_reference_current(kit, design):
    table, sizer = design
    reference = kit["hand"].devices["xrr"]
    r_ref = reference.count * kit["resistors"].resistance(reference.section, reference.l, "nominal", 27)
    ratio = sizer.i_out / (1.25 / r_ref)
    found = table.devices["xms"].count / table.devices["xmd"].count
    # the two PMOS copies and the VDS of the sink against its diode move it by a few percent
    assert found == pytest.approx(ratio, rel=0.04)


def test_sink_and_diode_share_one_length_and_the_bias_branch_follows(design):
    table, _ = design
    lengths = {table.devices[name].l for name in ("xmd", "xms", "xmbn")}
    assert len(lengths) == 1


def test_every_sized_device_has_a_tt_and_a_headroom_prediction_and_sigmas(design):
    table, _ = design
    for name in sizing.SIZED:
        size = table.devices[name]
        assert size.source == "bolvod"
        assert set(size.predicted) == {"tt", "headroom_ss", "headroom_sf"}
        for figures in size.predicted.values():
            assert set(sizing.FIGURES) <= set(figures)
        assert size.sigma["vt"] > 0
    assert table.devices["xms"].sigma["iout"] > table.devices["xms"].sigma["iout_sink"]
    assert {table.devices[name].predicted["tt"]["din"] for name in ("xmp1", "xmn2")} == {1}
    assert {table.devices[name].predicted["tt"]["din"] for name in ("xmp2", "xmn1")} == {0}


def test_predicted_vod_is_the_target(design):
    table, sizer = design
    vod = table.devices["xms"].predicted["tt"]["id"] * sizer.r_load
    target = spec.load(SPEC)["output.vod"]
    assert vod == pytest.approx(target, abs=target / table.devices["xms"].count)


def test_sink_sigma_is_its_devices_pelgrom_sum(kit, design):
    table, _ = design
    mismatch = kit["pelgrom"]
    terms = 0.0
    for name in ("xmd", "xms"):
        size = table.devices[name]
        typical = size.predicted["tt"]
        terms += (typical["gm"] / typical["id"] * mismatch.sigma_vt(size.model, size.width, size.l)
                  + mismatch.sigma_beta(size.model, size.width, size.l)) ** 2
    assert table.devices["xms"].sigma["iout_sink"] == pytest.approx(math.sqrt(terms), rel=1e-3)


def test_the_table_keeps_every_hand_entry(kit, design):
    table, _ = design
    for name, size in kit["hand"].devices.items():
        if name not in sizing.SIZED:
            assert table.devices[name] == size
    assert list(table.devices) == list(kit["hand"].devices)


# targets the sizing cannot meet

def test_mirror_share_out_of_reach_is_named(kit):
    refused(kit, "mirror's 3-sigma share", **{"vod_budget.mirror_mismatch": 0.001})


def test_output_conductance_share_out_of_reach_is_named(kit):
    refused(kit, "output conductance share", **{"vod_budget.output_conductance": 0.0001})


def test_sink_out_of_reach_names_the_nearest_length_and_its_misses(kit):
    refused(kit, "no sink length", "the nearest", "misses", **{"headroom.sink_vds": 0.2, "headroom.output_low": 0.45})


def test_sink_headroom_just_past_its_margin_is_named(design):
    _, sizer = design
    limit = sizer.spec["headroom.sink_vds"] - sizer.spec["headroom.margin"]
    figures = {"mismatch": 0.0, "conductance": 0.0, "saturation": limit}
    assert sizer.sink_misses(figures) == {}
    figures["saturation"] = limit + 1e-6
    assert sizer.sink_misses(figures) == {"saturation": "VDSsat within 0.62 V at the headroom corner"}


def test_pmos_switch_out_of_reach_is_named(kit):
    refused(kit, "PMOS switch", **{"switches.on_resistance_p": 5.0})


def test_nmos_switch_out_of_reach_is_named(kit):
    refused(kit, "NMOS switch", **{"switches.on_resistance_n": 0.2})


def test_current_sources_out_of_reach_are_named(kit):
    refused(kit, "current sources", **{"headroom.margin": 0.9})


def test_reference_width_unlike_the_specification_fails(kit):
    refused(kit, "R_REF", "2.85 um", **{"reference.r_ref_width": 1.41})


def test_sense_resistance_just_inside_and_past_five_percent(kit):
    hand = kit["hand"].devices["xrsp"]
    value = hand.count * kit["resistors"].resistance(hand.section, hand.l, "nominal", 27)
    sized(kit, **{"output.sense_resistance": value / 1.049})
    refused(kit, "xrsp", "5%", **{"output.sense_resistance": value / 1.051})


def test_hand_table_without_a_needed_device_fails(kit):
    hand = kit["hand"]
    devices = {name: size for name, size in hand.devices.items() if name != "xmpc"}
    refused(kit, "xmpc", hand=sizes.Table(hand.cell, hand.about, devices))


def test_tool_entry_that_the_sizing_does_not_size_fails(kit):
    hand = kit["hand"]
    devices = dict(hand.devices, xmcl=dataclasses.replace(hand.devices["xmcl"], source="bolvod"))
    refused(kit, "xmcl", hand=sizes.Table(hand.cell, hand.about, devices))


# just past a target

@pytest.mark.parametrize("key, figure", [
    ("vod_budget.mirror_mismatch", "mismatch"),
    ("vod_budget.output_conductance", "conductance"),
])
def test_sink_share_at_and_just_below_its_figure(kit, design, key, figure):
    table, sizer = design
    l, diode_fingers = table.devices["xmd"].l, table.devices["xmd"].count
    reached = sizer.sink_figures(l, diode_fingers, sizer.search_vds)[figure]
    at, _ = sized(kit, **{key: reached * 1.0001})
    assert counts(at)["xmd"] == (l, diode_fingers)
    below, _ = sized(kit, **{key: reached * 0.9999})
    assert counts(below)["xmd"] != (l, diode_fingers)


def test_nmos_switch_at_and_just_below_its_on_resistance(kit, design):
    table, sizer = design
    fingers = table.devices["xmn2"].count
    # the on-resistance at which the chosen count carries the headroom current exactly
    worst = 0.0
    for corner in sizer.headroom:
        nfet = kit["library"].table("nfet_g5v0d10v5", corner)
        low = spec.load(SPEC)["headroom.output_low"]
        current = sizer.estimate
        drop = 0.01
        for _ in range(60):
            source = low - drop
            carried = fingers * nfet.look_up("ID", 0.5, drop, source, vgs=corner.vdd - source)
            drop *= current / carried
        worst = max(worst, drop / current)
    at, _ = sized(kit, **{"switches.on_resistance_n": worst * 1.001})
    assert at.devices["xmn2"].count == fingers
    below, _ = sized(kit, **{"switches.on_resistance_n": worst * 0.98})
    assert below.devices["xmn2"].count == fingers + 1


# the worst of the headroom corner's processes

def test_each_process_alone_needs_no_more_than_both_in_either_order(kit, design):
    table, _ = design
    both = counts(table)
    reversed_order, _ = sized(kit, **{"headroom.processes": ("sf", "ss")})
    assert counts(reversed_order) == both
    alone = [counts(sized(kit, **{"headroom.processes": (process,)})[0]) for process in ("ss", "sf")]
    for name in ("xmp1", "xmn2"):
        assert max(found[name][1] for found in alone) == both[name][1]
    assert alone[0] != alone[1]


def test_current_sources_take_the_worse_process_for_the_chosen_switch(kit, design):
    table, sizer = design
    estimate = sizer.estimate
    assert sizer.size_sources(estimate, table.devices["xmp1"].count) == table.devices["xmc1"].count
    ones = [sizing.Sizer(sizer.spec, kit["hand"], kit["library"], kit["resistors"], kit["pelgrom"], [corner], LIMITS)
            for corner in sizer.headroom]
    flipped = sizing.Sizer(sizer.spec, kit["hand"], kit["library"], kit["resistors"], kit["pelgrom"],
                           list(reversed(sizer.headroom)), LIMITS)
    # a switch count at which the two processes ask for different sources
    unequal = 0
    for switch in range(20, 45):
        single = [one.size_sources(estimate, switch) for one in ones]
        if single[0] != single[1]:
            unequal += 1
            assert sizer.size_sources(estimate, switch) == max(single)
            assert flipped.size_sources(estimate, switch) == max(single)
    assert unequal > 0


def test_prediction_rows_follow_the_headroom_processes(kit):
    table, _ = sized(kit, **{"headroom.processes": ("sf",)})
    assert set(table.devices["xmp1"].predicted) == {"tt", "headroom_sf"}


def test_dump_of_a_sizing_reads_back(design):
    table, _ = design
    assert sizes.parse(sizes.dumps(table)) == table
    assert json.loads(sizes.dumps(table))["about"].startswith("size table of lvds_tx, generated by")
