"""Datasheet writer."""

import pytest

from colser.datasheet import DatasheetError, read_values, write
from colser.liberty import CellData, library
from colser.logic import read_logic
from colser.spice import Corner
from conftest import ROOT, require_kit

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_worst_value_in_both_orders(tmp_path):
    for text in ("hzinv_hold,tt,1.5,%,layout\nhzinv_hold,tt,2.5,%,layout\n",
                 "hzinv_hold,tt,2.5,%,layout\nhzinv_hold,tt,1.5,%,layout\n"):
        found = read_values(values(tmp_path, text), ["hzinv_hold"])
        assert found[("hzinv_hold", "tt")][0] == 2.5


def test_missing_row_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no value for the row hzinv_hold"):
        read_values(values(tmp_path, "other,tt,1,%,layout\n"), ["hzinv_hold"])


def test_garbled_value_fails(tmp_path):
    with pytest.raises(DatasheetError, match="has the value"):
        read_values(values(tmp_path, "hzinv_hold,tt,lots,%,layout\n"), ["hzinv_hold"])


def test_other_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nhzinv_hold,1\n")
    with pytest.raises(DatasheetError, match="unexpected columns"):
        read_values(path, ["hzinv_hold"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        read_values(tmp_path / "none.csv", ["hzinv_hold"])


def test_hzinv_sheet(tmp_path):
    require_kit()
    report = ROOT / "build" / "report" / "hzinv_1.json"
    if not report.is_file():
        pytest.fail(f"{report} is missing; run make first")
    libraries = {corner: ROOT / "lib" / f"colser_{corner}.lib" for corner in ("tt", "ss")}
    text = write("hzinv_1", libraries, values(tmp_path, "hzinv_hold,tt,1.5,%,layout\nhzinv_hold,ss,3,%,layout\n"),
                 report, ROOT / "lef" / "hzinv_1.lef", ROOT / "cells" / "hzinv_1.logic.toml")
    assert "| Distance Y1 to Y2 | 2.000 um |" in text
    assert "| hzinv_hold | 1.5 | 3 | % |" in text
    assert "Kit sg13g2_einvn_2" in text


# hzlat_1

def latch_library(tmp_path, corner):
    logic = read_logic(ROOT / "cells" / "hzlat_1.logic.toml", "hzlat_1")
    slews, loads = (0.05, 0.2), (0.001, 0.01)
    data = CellData("hzlat_1", logic, corner, slews, loads)
    for change in logic.changes():
        if change.kind is not None:
            for slew in slews:
                for load in loads:
                    data.add_edge(change, slew, load, 0.2 + corner.temp / 1000, 0.05, 0.003)
    for pin, related in (("D1", "GATE1"), ("D2", "GATE2")):
        for kind, value in (("setup_falling", 0.09), ("hold_falling", -0.08)):
            for edge in ("rise", "fall"):
                for slew in slews:
                    for other in slews:
                        data.add_constraint(pin, related, kind, edge, slew, other, value)
    for pin in logic.inputs:
        data.add_capacitance(pin, 0.004, 0.002)
    for vector, stored in logic.states():
        data.add_leakage({**vector, "Q1": stored, "Q2": stored}, 300.0)
    path = tmp_path / f"colser_{corner.name}.lib"
    path.write_text(library(f"colser_{corner.name}", corner, [(data, 110.07)], slews, loads))
    return path


def test_hzlat_sheet(tmp_path):
    require_kit()
    report = ROOT / "build" / "report" / "hzlat_1.json"
    if not report.is_file():
        pytest.fail(f"{report} is missing; run make first")
    libraries = {corner.name: latch_library(tmp_path, corner) for corner in (Corner("tt", "tt", 1.2, 25), Corner("ss", "ss", 1.08, 125))}
    rows = "hzlat_flips,tt,0,cases,layout\nhzlat_flips,ss,0,cases,layout\nhzlat_rect_flips,tt,0,cases,layout\n"
    text = write("hzlat_1", libraries, values(tmp_path, rows), report, ROOT / "lef" / "hzlat_1.lef",
                 ROOT / "cells" / "hzlat_1.logic.toml")
    print(text)
    assert "| D1 | GATE1 | setup falling | rise | 90.0 | 90.0 |" in text
    assert "| D2 | GATE2 | hold falling | fall | -80.0 | -80.0 |" in text
    assert "| GATE1 | Q1 | rising edge |  | fall | 225.0 | 325.0 |" in text
    assert "Kit sg13g2_dlhq_1" in text and "einvn" not in text
    assert "Q1 (driver off)" not in text
    assert "| hzlat_flips | 0 | 0 | cases |" in text and "| hzlat_rect_flips | 0 | not run | cases |" in text


def test_setup_tables_that_differ_between_corners_fail(tmp_path):
    require_kit()
    report = ROOT / "build" / "report" / "hzlat_1.json"
    if not report.is_file():
        pytest.fail(f"{report} is missing; run make first")
    libraries = {corner.name: latch_library(tmp_path, corner) for corner in (Corner("tt", "tt", 1.2, 25), Corner("ss", "ss", 1.08, 125))}
    text = libraries["ss"].read_text()
    libraries["ss"].write_text(text.replace("timing_type : hold_falling", "timing_type : hold_rising", 1))
    rows = "hzlat_flips,tt,0,cases,layout\nhzlat_rect_flips,tt,0,cases,layout\n"
    with pytest.raises(DatasheetError, match="setup and hold tables of D1 differ"):
        write("hzlat_1", libraries, values(tmp_path, rows), report, ROOT / "lef" / "hzlat_1.lef",
              ROOT / "cells" / "hzlat_1.logic.toml")
