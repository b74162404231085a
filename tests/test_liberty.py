"""Liberty writer."""

import pytest

from colser.liberty import CellData, LibertyError, lef_area, library, sense
from colser.libread import parse, table_value
from colser.logic import read_logic
from colser.spice import Corner
from conftest import ROOT

SLEWS = (0.05, 0.2)
LOADS = (0.001, 0.01)


def test_area_from_the_committed_lef():
    assert lef_area(ROOT / "lef" / "hzinv_1.lef", "hzinv_1") == pytest.approx(5.76 * 3.78)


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
