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


def test_hzxor2_drives_only_while_both_pairs_agree():
    logic = read_logic(ROOT / "cells" / "hzxor2_1.logic.toml", "hzxor2_1")
    vectors = list(logic.vectors())
    assert len(vectors) == 16
    for output in logic.outputs:
        levels = {"".join(str(vector[pin]) for pin in logic.inputs): output.level(vector) for vector in vectors}
        print(output.name, levels)
        assert {state: level for state, level in levels.items() if level is not None} == \
            {"0000": 0, "0011": 1, "1100": 1, "1111": 0}

    # One copy moving from an agreeing state disables both outputs; moving back enables them
    kinds = {}
    for change in logic.changes():
        kinds[change.kind] = kinds.get(change.kind, 0) + 1
    print(kinds)
    assert kinds == {None: 64, "three_state_disable": 32, "three_state_enable": 32}
    enable = [c for c in logic.changes() if c.kind == "three_state_enable" and c.pin == "B2" and c.output.name == "X2"
              and c.side == {"A1": 1, "A2": 1, "B1": 0}]
    assert len(enable) == 1 and enable[0].output_edge == "rise" and enable[0].when() == "A1&A2&!B1"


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


# Latch cells

LATCH = """\
cell = "cell"
inputs = ["D1", "D2", "G1", "G2"]

[latch]
state = ["IQ", "IQN"]
enable = ["G1", "G2"]
data = ["D1", "D2"]

[outputs.Q1]
function = "IQ"

[outputs.Q2]
function = "IQ"
"""


def latch_file(tmp_path, old="", new=""):
    path = tmp_path / "cell.logic.toml"
    path.write_text(LATCH.replace(old, new) if old else LATCH)
    return path


def test_hzlat_states_and_vectors():
    logic = read_logic(ROOT / "cells" / "hzlat_1.logic.toml", "hzlat_1")
    states = list(logic.states())
    print(states)
    assert logic.groups == [("D1", "D2"), ("GATE1", "GATE2")]
    assert len(list(logic.vectors())) == 4
    assert len(states) == 6
    assert ({"D1": 1, "D2": 1, "GATE1": 1, "GATE2": 1}, 1) in states
    assert ({"D1": 1, "D2": 1, "GATE1": 1, "GATE2": 1}, 0) not in states


def test_hzlat_changes():
    logic = read_logic(ROOT / "cells" / "hzlat_1.logic.toml", "hzlat_1")
    kinds = {}
    for change in logic.changes():
        kinds.setdefault(change.kind, []).append(change)
    print({kind: len(found) for kind, found in kinds.items()})
    assert len(kinds["combinational"]) == 8 and len(kinds["rising_edge"]) == 8
    assert "falling_edge" not in kinds

    # D moves with its copy while the latch is open; each output has an arc from both copies
    data = [c for c in kinds["combinational"] if c.output.name == "Q2" and c.edge == "rise"]
    assert sorted(c.pin for c in data) == ["D1", "D2"]
    assert all(c.pins == ("D1", "D2") and c.side == {"GATE1": 1, "GATE2": 1} for c in data)
    assert all(c.when() == "" and c.output_edge == "rise" for c in data)
    gates = {(c.pin, c.output.name) for c in kinds["rising_edge"]}
    assert gates == {(pin, output) for pin in ("GATE1", "GATE2") for output in ("Q1", "Q2")}

    # Opening the latch on a new value switches Q; on the stored value it is quiet
    opening = [c for c in logic.changes() if c.pins == ("GATE1", "GATE2") and c.edge == "rise" and c.side["D1"] == 1]
    assert {c.stored: c.kind for c in opening} == {0: "rising_edge", 1: None}


def test_write_path_starts_transparent():
    logic = read_logic(ROOT / "cells" / "hzlat_1.logic.toml", "hzlat_1")
    path = logic.write_path({"D1": 0, "D2": 0, "GATE1": 0, "GATE2": 0}, 1)
    assert path == [{"D1": 1, "D2": 1, "GATE1": 1, "GATE2": 1}, {"D1": 1, "D2": 1, "GATE1": 0, "GATE2": 0},
                    {"D1": 0, "D2": 0, "GATE1": 0, "GATE2": 0}]
    assert len(logic.write_path({"D1": 1, "D2": 1, "GATE1": 0, "GATE2": 0}, 1)) == 2
    assert len(logic.write_path({"D1": 1, "D2": 1, "GATE1": 1, "GATE2": 1}, 1)) == 1


def test_latch_holds_while_any_enable_copy_is_low():
    latch = read_logic(ROOT / "cells" / "hzlat_1.logic.toml", "hzlat_1").latch
    for gates in ((0, 1), (1, 0), (0, 0)):
        levels = {"D1": 1, "D2": 1, "GATE1": gates[0], "GATE2": gates[1]}
        assert latch.next(levels, 0) == 0
    assert latch.next({"D1": 1, "D2": 1, "GATE1": 1, "GATE2": 1}, 0) == 1


def test_latch_file_reads(tmp_path):
    logic = read_logic(latch_file(tmp_path), "cell")
    assert logic.latch.state == ("IQ", "IQN") and logic.latch.enable == ("G1", "G2")


def test_latch_inverse_state_is_a_name(tmp_path):
    logic = read_logic(latch_file(tmp_path, 'function = "IQ"\n\n[outputs.Q2]', 'function = "IQN"\n\n[outputs.Q2]'), "cell")
    levels = logic.levels({"D1": 0, "D2": 0, "G1": 0, "G2": 0}, 1)
    assert [output.level(levels) for output in logic.outputs] == [0, 1]


@pytest.mark.parametrize("old, new, message", [
    ('[latch]\nstate = ["IQ", "IQN"]\nenable = ["G1", "G2"]\ndata = ["D1", "D2"]\n', "latch = 3\n", "latch must be a table"),
    ('data = ["D1", "D2"]\n', "", "latch needs data"),
    ('data = ["D1", "D2"]\n', 'data = ["D1", "D2"]\nreset = "R"\n', "unknown keys"),
    ('state = ["IQ", "IQN"]', 'state = ["IQ"]', "stored value and its inverse"),
    ('state = ["IQ", "IQN"]', 'state = "IQ"', "must be a list"),
    ('enable = ["G1", "G2"]', "enable = []", "must be a list"),
    ('enable = ["G1", "G2"]', 'enable = ["G1"]', "1 enable and 2 data"),
    ('data = ["D1", "D2"]', 'data = ["D1", "G2"]', "every input once"),
    ('data = ["D1", "D2"]', 'data = ["D1", "D3"]', "every input once"),
    ('state = ["IQ", "IQN"]', 'state = ["IQ", "IQ"]', "state names of its own"),
    ('state = ["IQ", "IQN"]', 'state = ["D1", "IQN"]', "state names of its own"),
    ('function = "IQ"\n\n[outputs.Q2]', 'function = "IQ"\nthree_state = "!G1"\n\n[outputs.Q2]', "cannot be three-state"),
    ('function = "IQ"\n\n[outputs.Q2]', 'function = "IQX"\n\n[outputs.Q2]', "not an input"),
])
def test_garbled_latch_fails(tmp_path, old, new, message):
    with pytest.raises(LogicError, match=message):
        read_logic(latch_file(tmp_path, old, new), "cell")


def test_function_of_state_without_latch_fails(tmp_path):
    path = tmp_path / "cell.logic.toml"
    path.write_text('cell = "cell"\ninputs = ["A"]\n[outputs.Y]\nfunction = "IQ"\n')
    with pytest.raises(LogicError, match="not an input"):
        read_logic(path, "cell")


# Port descriptions

PORTS = """\
cell = "cell"
inputs = ["A"]

[ports]
A = "Input"
Y = "Inverse of A"
VDD = "Supply"
VSS = "Ground"

[outputs.Y]
function = "!A"
"""


def test_port_descriptions_read_in_pin_order(tmp_path):
    path = tmp_path / "cell.logic.toml"
    path.write_text(PORTS.replace('A = "Input"\n', "").replace('VSS = "Ground"\n', 'VSS = "Ground"\nA = " Input "\n'))
    logic = read_logic(path, "cell")
    print(logic.ports)
    assert list(logic.ports.items()) == [("A", "Input"), ("Y", "Inverse of A"), ("VDD", "Supply"), ("VSS", "Ground")]


def test_ports_are_optional(tmp_path):
    path = tmp_path / "cell.logic.toml"
    path.write_text(PORTS.replace('[ports]\nA = "Input"\nY = "Inverse of A"\nVDD = "Supply"\nVSS = "Ground"\n\n', ""))
    assert read_logic(path, "cell").ports is None


@pytest.mark.parametrize("name", ["hzinv_1", "hzlat_1"])
def test_cells_describe_every_port(name):
    logic = read_logic(ROOT / "cells" / f"{name}.logic.toml", name)
    print(logic.ports)
    assert list(logic.ports) == logic.inputs + [output.name for output in logic.outputs] + ["VDD", "VSS"]


@pytest.mark.parametrize("old, new, message", [
    ('VSS = "Ground"\n', 'VSS = "Ground"\nB = "Other input"\n', "names B, which the cell does not have"),
    ('VSS = "Ground"\n', 'VSS = "Ground"\nIQ = "State"\n', "names IQ, which the cell does not have"),
    ('A = "Input"\n', "", "ports lacks A"),
    ('Y = "Inverse of A"\n', "", "ports lacks Y"),
    ('VSS = "Ground"\n', "", "ports lacks VSS"),
    ('A = "Input"', "A = 1", "port A needs a description"),
    ('Y = "Inverse of A"', 'Y = ["Inverse of A"]', "port Y needs a description"),
    ('VDD = "Supply"', 'VDD = "  "', "port VDD needs a description"),
    ('[ports]\nA = "Input"\nY = "Inverse of A"\nVDD = "Supply"\nVSS = "Ground"\n', 'ports = "A Y VDD VSS"\n',
     "ports must be a table"),
])
def test_garbled_ports_fail(tmp_path, old, new, message):
    assert old in PORTS
    path = tmp_path / "cell.logic.toml"
    path.write_text(PORTS.replace(old, new))
    with pytest.raises(LogicError, match=message):
        read_logic(path, "cell")
    print(f"{old!r} to {new!r}: refused")


def test_hzdff_changes_on_the_rising_edge_only():
    logic = read_logic(ROOT / "cells" / "hzdff_1.logic.toml", "hzdff_1")
    assert logic.latch.kind == "flop" and logic.groups == [("D1", "D2"), ("CLK1", "CLK2")]
    states = list(logic.states())
    assert len(states) == 8 and all(stored in (0, 1) for _, stored in states)
    switching = [c for c in logic.changes() if c.kind is not None]
    assert {c.kind for c in switching} == {"rising_edge"}
    assert {(c.pin, c.output.name) for c in switching} == {(pin, output) for pin in ("CLK1", "CLK2")
                                                           for output in ("Q1", "Q2")}

    # A rising edge takes D; the same edge with D at the stored value and every falling edge are quiet
    for change in switching:
        assert change.edge == "rise" and change.side["D1"] == 1 - change.stored and change.after == change.side["D1"]
    quiet = [c for c in logic.changes() if c.pins == ("CLK1", "CLK2") and c.edge == "rise" and c.side["D1"] == c.stored]
    assert quiet and all(c.kind is None for c in quiet)


def test_flop_holds_until_both_clock_copies_rise():
    flop = read_logic(ROOT / "cells" / "hzdff_1.logic.toml", "hzdff_1").latch
    low = {"D1": 1, "D2": 1, "CLK1": 0, "CLK2": 0}
    for clocks in ((0, 1), (1, 0), (0, 0)):
        assert flop.step(low, {"D1": 1, "D2": 1, "CLK1": clocks[0], "CLK2": clocks[1]}, 0) == 0
    assert flop.step(low, {**low, "CLK1": 1, "CLK2": 1}, 0) == 1
    high = {**low, "CLK1": 1, "CLK2": 1}
    assert flop.step(high, {**high, "D1": 0, "D2": 0}, 1) == 1
    assert flop.step(high, low, 1) == 1


def test_flop_write_path_captures_then_moves():
    logic = read_logic(ROOT / "cells" / "hzdff_1.logic.toml", "hzdff_1")
    path = logic.write_path({"D1": 0, "D2": 0, "CLK1": 0, "CLK2": 0}, 1)
    assert path == [{"D1": 1, "D2": 1, "CLK1": 0, "CLK2": 0}, {"D1": 1, "D2": 1, "CLK1": 1, "CLK2": 1},
                    {"D1": 1, "D2": 1, "CLK1": 0, "CLK2": 0}, {"D1": 0, "D2": 0, "CLK1": 0, "CLK2": 0}]
    assert len(logic.write_path({"D1": 1, "D2": 1, "CLK1": 1, "CLK2": 1}, 1)) == 2
    assert len(logic.write_path({"D1": 0, "D2": 0, "CLK1": 1, "CLK2": 1}, 1)) == 3


def test_flop_file_needs_a_clock(tmp_path):
    path = tmp_path / "cell.logic.toml"
    path.write_text('cell = "cell"\ninputs = ["D1", "D2", "C1", "C2"]\n[flop]\nstate = ["IQ", "IQN"]\n'
                    'enable = ["C1", "C2"]\ndata = ["D1", "D2"]\n[outputs.Q1]\nfunction = "IQ"\n')
    with pytest.raises(LogicError, match="flop has unknown keys"):
        read_logic(path, "cell")
    path.write_text(path.read_text().replace("enable =", "clock ="))
    assert read_logic(path, "cell").latch.enable == ("C1", "C2")
    path.write_text(path.read_text() + '[latch]\nstate = ["IQ", "IQN"]\nenable = ["C1", "C2"]\ndata = ["D1", "D2"]\n')
    with pytest.raises(LogicError, match="either a latch or a flop"):
        read_logic(path, "cell")
