"""Datasheet writer."""

import pytest

from colser.datasheet import DatasheetError, read_values, write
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
