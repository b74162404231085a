"""Liberty writer."""

import pytest

from colser.views.liberty import CellData, LibertyError, lef_area, library, sense
from colser.libread import parse, table_value
from colser.logic import read_logic
from colser.spice import Corner
from conftest import ROOT

SLEWS = (0.05, 0.2)
LOADS = (0.001, 0.01)


def test_area_from_the_committed_lef():
    assert lef_area(ROOT / "lef" / "hzinv_1.lef", "hzinv_1") == pytest.approx(4.80 * 3.78)


def test_lef_without_the_macro_fails():
    with pytest.raises(LibertyError, match="no MACRO"):
        lef_area(ROOT / "lef" / "hzinv_1.lef", "hzlat_1")


def test_senses():
    assert sense({True}) == "positive_unate"
    assert sense({False}) == "negative_unate"
    assert sense({True, False}) == "non_unate"


def filled(skip=None):
    logic = read_logic(ROOT / "cells" / "hzinv_1.logic.toml", "hzinv_1")
    data = CellData("hzinv_1", logic, Corner("tt", "tt", 1.2, 25), SLEWS, LOADS)
    for change in logic.changes():
        for slew in SLEWS:
            if change.kind == "three_state_enable":
                for load in LOADS:
                    if (slew, load) != skip:
                        data.add_edge(change, slew, load, 0.1 + slew + 10 * load, 0.05, 0.001)
            else:
                data.add_disable(change, slew, 0.03 + slew, 0.02)
    for pin in ("A1", "A2", "Y1", "Y2"):
        data.add_capacitance(pin, 0.004, 0.002)
    for vector in logic.vectors():
        data.add_leakage(vector, 50.0)
    return data


def test_library_reads_back():
    text = library("colser_tt", Corner("tt", "tt", 1.2, 25), [(filled(), 19.9584)], SLEWS, LOADS)
    cell = parse(text).child("cell", "hzinv_1")
    assert cell.attributes["area"] == "19.9584"
    y1 = cell.child("pin", "Y1")
    assert y1.attributes["three_state"] == "A1 ^ A2"
    assert float(y1.attributes["capacitance"]) == pytest.approx(0.003)
    arcs = y1.children("timing")
    assert len(arcs) == 8

    # The input edge that enables gives the sense
    enable = [arc for arc in arcs if arc.attributes["timing_type"] == "three_state_enable"
              and arc.attributes["related_pin"] == "A1" and arc.attributes["when"] == "A2"][0]
    assert enable.attributes["timing_sense"] == "positive_unate"
    assert [group.kind for group in enable.groups] == ["cell_fall", "fall_transition"]
    assert table_value(enable.groups[0], 0.2, 0.01) == pytest.approx(0.1 + 0.2 + 0.1)


def test_missing_table_point_fails():
    with pytest.raises(LibertyError, match="lacks slew 0.2 and load 0.01"):
        library("colser_tt", Corner("tt", "tt", 1.2, 25), [(filled(skip=(0.2, 0.01)), 19.9584)], SLEWS, LOADS)


def test_missing_capacitance_fails():
    data = filled()
    del data.capacitance["Y2"]
    with pytest.raises(LibertyError, match="capacitance measured at Y2"):
        library("colser_tt", Corner("tt", "tt", 1.2, 25), [(data, 19.9584)], SLEWS, LOADS)


# hzlat_1

def latch_filled(skip=None, slews=(0.05, 0.2)):
    logic = read_logic(ROOT / "cells" / "hzlat_1.logic.toml", "hzlat_1")
    data = CellData("hzlat_1", logic, Corner("tt", "tt", 1.2, 25), SLEWS, LOADS)
    for change in logic.changes():
        if change.kind is None:
            continue
        for slew in SLEWS:
            for load in LOADS:
                data.add_edge(change, slew, load, 0.2 + slew + 10 * load, 0.05, 0.003)
    for pin, related in (("D1", "GATE1"), ("D1", "GATE2"), ("D2", "GATE1"), ("D2", "GATE2")):
        for kind, sign in (("setup_falling", 1), ("hold_falling", -1)):
            for edge in ("rise", "fall"):
                for slew in slews:
                    for other in slews:
                        if (pin, kind, edge, slew, other) != skip:
                            data.add_constraint(pin, related, kind, edge, slew, other, sign * (0.1 + slew) + other)
    for pin in ("D1", "D2", "GATE1", "GATE2"):
        data.add_capacitance(pin, 0.004, 0.002)
        data.add_input_energy(pin, "rise", {"X": 0}, 0.05, 0.001)
        data.add_input_energy(pin, "rise", {"X": 0}, 0.2, 0.001)
    data.add_leakage({"D1": 0, "D2": 0, "GATE1": 0, "GATE2": 0, "Q1": 1, "Q2": 1}, 300.0)
    return data


def test_latch_reads_back():
    text = library("colser_tt", Corner("tt", "tt", 1.2, 25), [(filled(), 19.9584), (latch_filled(), 110.07)], SLEWS, LOADS)
    whole = parse(text)
    template = whole.child("lu_table_template", "constraint_table")
    assert template.attributes["variable_1"] == "constrained_pin_transition"
    cell = whole.child("cell", "hzlat_1")
    latch = cell.child("latch")
    assert latch.names == ["IQ", "IQN"]
    assert latch.attributes == {"enable": "GATE1 & GATE2", "data_in": "D1 & D2"}
    assert cell.child("pin", "GATE2").attributes["clock"] == "true"
    assert "clock" not in cell.child("pin", "D2").attributes
    assert cell.child("leakage_power").attributes["when"] == "!D1&!D2&!GATE1&!GATE2&Q1&Q2"

    # Setup against the closing edge of both copies, data slew first
    setups = [t for t in cell.child("pin", "D2").children("timing") if t.attributes["timing_type"] == "setup_falling"]
    assert sorted(t.attributes["related_pin"] for t in setups) == ["GATE1", "GATE2"]
    table = [group for group in setups[0].groups if group.kind == "fall_constraint"][0]
    assert table_value(table, 0.2, 0.05) == pytest.approx(0.1 + 0.2 + 0.05)

    # An opening edge of either copy switches Q either way
    arcs = cell.child("pin", "Q1").children("timing")
    opening = [t for t in arcs if t.attributes["timing_type"] == "rising_edge"]
    assert sorted(t.attributes["related_pin"] for t in opening) == ["GATE1", "GATE2"]
    assert all(t.attributes["timing_sense"] == "non_unate" for t in opening)
    passing = [t for t in arcs if t.attributes["timing_type"] == "combinational"]
    assert sorted(t.attributes["related_pin"] for t in passing) == ["D1", "D2"]
    assert all(t.attributes["timing_sense"] == "positive_unate" and "when" not in t.attributes for t in passing)


def flop_filled():
    logic = read_logic(ROOT / "cells" / "hzdff_1.logic.toml", "hzdff_1")
    data = CellData("hzdff_1", logic, Corner("tt", "tt", 1.2, 25), SLEWS, LOADS)
    for change in logic.changes():
        if change.kind is not None:
            for slew in SLEWS:
                for load in LOADS:
                    data.add_edge(change, slew, load, 0.3 + slew + 10 * load, 0.05, 0.004)
    for pin in ("D1", "D2"):
        for related in ("CLK1", "CLK2"):
            for kind, sign in (("setup_rising", 1), ("hold_rising", -1)):
                for edge in ("rise", "fall"):
                    for slew in (0.05, 0.2):
                        for other in (0.05, 0.2):
                            data.add_constraint(pin, related, kind, edge, slew, other, sign * 0.1)
    for pin in ("D1", "D2", "CLK1", "CLK2"):
        data.add_capacitance(pin, 0.004, 0.002)
    data.add_leakage({"D1": 0, "D2": 0, "CLK1": 0, "CLK2": 0, "Q1": 1, "Q2": 1}, 500.0)
    return data


def test_flop_reads_back():
    text = library("colser_tt", Corner("tt", "tt", 1.2, 25), [(flop_filled(), 117.5328)], SLEWS, LOADS)
    cell = parse(text).child("cell", "hzdff_1")
    flop = cell.child("ff")
    assert flop.names == ["IQ", "IQN"]
    assert flop.attributes == {"clocked_on": "CLK1 & CLK2", "next_state": "D1 & D2"}
    assert "latch" not in text
    assert cell.child("pin", "CLK1").attributes["clock"] == "true"

    # Clock to Q from both clock copies, and no arc from D
    for output in ("Q1", "Q2"):
        arcs = cell.child("pin", output).children("timing")
        assert sorted((t.attributes["related_pin"], t.attributes["timing_type"]) for t in arcs) == \
            [("CLK1", "rising_edge"), ("CLK2", "rising_edge")]
        assert all(t.attributes["timing_sense"] == "non_unate" for t in arcs)

    # Each data copy against both clock copies, on the rising edge
    for pin in ("D1", "D2"):
        checks = {(t.attributes["related_pin"], t.attributes["timing_type"]) for t in cell.child("pin", pin).children("timing")}
        assert checks == {(clock, kind) for clock in ("CLK1", "CLK2") for kind in ("setup_rising", "hold_rising")}


def test_library_without_latch_has_no_constraint_template():
    text = library("colser_tt", Corner("tt", "tt", 1.2, 25), [(filled(), 19.9584)], SLEWS, LOADS)
    assert "constraint_table" not in text and "latch" not in text


def test_missing_constraint_point_fails():
    data = latch_filled(skip=("D1", "hold_falling", "fall", 0.2, 0.05))
    with pytest.raises(LibertyError, match="constraint lacks slews 0.2 and 0.05"):
        library("colser_tt", Corner("tt", "tt", 1.2, 25), [(data, 110.07)], SLEWS, LOADS)


def test_constraint_slews_that_differ_fail():
    first, second = latch_filled(), latch_filled(slews=(0.05, 0.4))
    second.name = "hzlat_2"
    with pytest.raises(LibertyError, match="differ in their slews"):
        library("colser_tt", Corner("tt", "tt", 1.2, 25), [(first, 110.07), (second, 110.07)], SLEWS, LOADS)
