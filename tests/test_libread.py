"""Liberty reader."""

import pytest

from colser.libread import LibertyReadError, parse, read, table_value
from conftest import CASES

LIBERTY = CASES / "liberty"


def test_groups_and_attributes():
    library = read(LIBERTY / "small.lib")
    cell = library.child("cell", "buf")
    assert cell.attributes["area"] == "2.5"
    assert cell.child("pin", "Y").attributes["function"] == "A"
    assert len(cell.child("pin", "Y").children("timing")) == 2


def test_two_axis_table_is_interpolated():
    table = read(LIBERTY / "small.lib").child("cell", "buf").child("pin", "Y").children("timing")[0].groups[0]
    assert table_value(table, 0.1, 0.01) == pytest.approx(1)
    assert table_value(table, 0.2, 0.03) == pytest.approx(6)
    assert table_value(table, 0.15, 0.02) == pytest.approx(3)


def test_one_axis_table_is_interpolated():
    table = read(LIBERTY / "small.lib").child("cell", "buf").child("pin", "Y").children("timing")[0].groups[1]
    assert table_value(table, 0.2) == pytest.approx(3)


def test_unclosed_library_fails():
    with pytest.raises(LibertyReadError, match="not closed"):
        read(LIBERTY / "unclosed.lib")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyReadError, match="cannot read"):
        read(tmp_path / "none.lib")


def test_attribute_without_value_fails():
    with pytest.raises(LibertyReadError, match="no value"):
        parse("library (x) { area : ; }")


def test_short_table_fails():
    library = parse('library (x) { t (y) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2, 3"); } }')
    with pytest.raises(LibertyReadError, match="3 values"):
        table_value(library.groups[0], 1, 1)


def test_latch_group_and_constraint_table():
    cell = read(LIBERTY / "latch.lib").child("cell", "lat")
    latch = cell.child("latch")
    assert latch.names == ["IQ", "IQN"] and latch.attributes["enable"] == "G"
    assert cell.child("pin", "G").attributes["clock"] == "true"
    table = cell.child("pin", "D").children("timing")[0].groups[0]
    assert table_value(table, 0.2, 0.2) == pytest.approx(0.5)
    assert table_value(table, 0.9, 0.02) == pytest.approx(0.55)


def test_table_with_a_short_row_fails():
    text = (LIBERTY / "latch.lib").read_text().replace('"0.7, 0.8, 0.9"', '"0.7, 0.8"')
    table = parse(text).child("cell", "lat").child("pin", "D").children("timing")[0].groups[0]
    with pytest.raises(LibertyReadError, match="8 values for 3 x 3"):
        table_value(table, 0.2, 0.2)
