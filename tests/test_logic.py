"""Cell logic descriptions."""

import pytest

from colser.logic import CellLogic, Expression, LogicError, Output, read_logic
from conftest import ROOT


def test_precedence_follows_liberty():
    expression = Expression("!A & B | C ^ D")
    levels = {"A": 0, "B": 1, "C": 0, "D": 0}
    assert expression.value(levels) == 1
    assert expression.value({**levels, "A": 1}) == 0
    assert expression.value({**levels, "A": 1, "D": 1}) == 1


def test_names_and_verilog():
    expression = Expression("!(A1 & A2)")
    assert expression.names() == ["A1", "A2"]
    assert expression.verilog() == "~(A1 & A2)"


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B", "", "A B"])
def test_garbled_expression_fails(text):
    with pytest.raises(LogicError):
        Expression(text)


def test_output_that_uses_an_unknown_pin_fails():
    with pytest.raises(LogicError, match="not an input"):
        CellLogic("cell", ["A"], [Output("Y", "!B")])


def test_hzinv_changes():
    logic = read_logic(ROOT / "cells" / "hzinv_1.logic.toml", "hzinv_1")
    kinds = {}
    for change in logic.changes():
        kinds.setdefault(change.kind, []).append(change)
    print({kind: len(found) for kind, found in kinds.items()})
    assert set(kinds) == {"three_state_enable", "three_state_disable"}
    assert len(kinds["three_state_enable"]) == 8 and len(kinds["three_state_disable"]) == 8

    # A1 rising with A2 high drives Y1 low; with A2 low it lets Y1 go from 1 to Z
    enable = [c for c in kinds["three_state_enable"] if c.pin == "A1" and c.edge == "rise" and c.output.name == "Y1"]
    disable = [c for c in kinds["three_state_disable"] if c.pin == "A1" and c.edge == "rise" and c.output.name == "Y1"]
    assert enable[0].side == {"A2": 1} and enable[0].output_edge == "fall" and enable[0].when() == "A2"
    assert disable[0].side == {"A2": 0} and disable[0].output_edge == "fall" and disable[0].when() == "!A2"


def test_floating_rows():
    logic = read_logic(ROOT / "cells" / "hzinv_1.logic.toml", "hzinv_1")
    y1 = logic.outputs[0]
    assert [y1.level(v) for v in logic.vectors()] == [1, None, None, 0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(LogicError, match="cannot read"):
        read_logic(tmp_path / "none.logic.toml", "none")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cell.logic.toml"
    path.write_text('cell = "cell"\ninputs = ["A"\n')
    with pytest.raises(LogicError):
        read_logic(path, "cell")


def test_file_for_another_cell_fails(tmp_path):
    path = tmp_path / "cell.logic.toml"
    path.write_text('cell = "other"\ninputs = ["A"]\n[outputs.Y]\nfunction = "!A"\n')
    with pytest.raises(LogicError, match="does not describe"):
        read_logic(path, "cell")


def test_output_without_function_fails(tmp_path):
    path = tmp_path / "cell.logic.toml"
    path.write_text('cell = "cell"\ninputs = ["A"]\n[outputs.Y]\nthree_state = "A"\n')
    with pytest.raises(LogicError, match="needs a function"):
        read_logic(path, "cell")
