"""Verilog writer."""

import pytest

from colser.libread import parse
from colser.logic import read_logic
from colser.verilog import VerilogError, arc_delays, delays_text, module
from conftest import ROOT


def group(kind, when, table, value):
    return (f'timing () {{ related_pin : "A1"; timing_type : {kind}; when : "{when}"; '
            f'{table} (t) {{ index_1 ("0.05, 0.2"); index_2 ("0.001, 0.01"); values ("{value}, {value}", "{value}, {value}"); }} }}')


def cell(*groups):
    text = "library (x) { cell (c) { pin (Y1) { " + " ".join(groups) + " } } }"
    return parse(text).child("cell", "c")


def test_slowest_table_is_taken_in_both_orders():
    slow = group("three_state_enable", "A2", "cell_fall", 0.3)
    fast = group("three_state_enable", "!A2", "cell_fall", 0.1)
    for order in ((slow, fast), (fast, slow)):
        found = arc_delays(cell(*order), "Y1", "A1")
        assert found[("three_state_enable", "fall")] == pytest.approx(0.3)


def test_six_delays_keep_their_places():
    found = {("three_state_enable", "rise"): 0.1, ("three_state_enable", "fall"): 0.2,
             ("three_state_disable", "rise"): 0.3, ("three_state_disable", "fall"): 0.4}
    # 0-1, 1-0, 0-z, z-1, 1-z, z-0
    assert delays_text(found, True) == "(0.1000, 0.2000, 0.3000, 0.1000, 0.4000, 0.2000)"


def test_missing_disable_delay_fails():
    found = {("three_state_enable", "rise"): 0.1, ("three_state_enable", "fall"): 0.2}
    with pytest.raises(VerilogError, match="no delay"):
        delays_text(found, True)


def hzinv_library(sources):
    tables = [group(kind, "", table, 0.1) for kind in ("three_state_enable", "three_state_disable")
              for table in ("cell_rise", "cell_fall")]
    pins = []
    for output in ("Y1", "Y2"):
        arcs = [text.replace('"A1"', f'"{source}"') for source in sources for text in tables]
        pins.append(f"pin ({output}) {{ {' '.join(arcs)} }}")
    return parse("library (x) { cell (hzinv_1) { " + " ".join(pins) + " } }").child("cell", "hzinv_1")


def test_hzinv_model_floats_on_unequal_inputs():
    logic = read_logic(ROOT / "cells" / "hzinv_1.logic.toml", "hzinv_1")
    text = module(logic, hzinv_library(["A1", "A2"]), "x.lib")
    assert "assign Y1 = (A1 ^ A2) ? 1'bz : ~A1;" in text
    assert text.count(" => ") == 4


def test_missing_arc_fails():
    logic = read_logic(ROOT / "cells" / "hzinv_1.logic.toml", "hzinv_1")
    with pytest.raises(VerilogError, match="no arc from A2"):
        module(logic, hzinv_library(["A1"]), "x.lib")
