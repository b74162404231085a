"""Netlist reader."""

import re
from pathlib import Path

import pytest

from colser.benches.bench import kit_stdcells
from colser.netlist import NetlistError, read_cdl, read_netlist, read_subcircuit, read_subcircuits
from conftest import CASES, require_kit

CELLS = Path(__file__).parent.parent / "cells"

INVERTER = """\
.SUBCKT inv A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.90u l=0.13u
.ENDS
"""


def write(tmp_path, text, name="case.cdl"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Committed cell

def test_hzinv_1():
    circuit = read_cdl(CELLS / "hzinv_1.cdl", "hzinv_1")
    print(f"{len(circuit.devices)} devices, ports {circuit.ports}")
    assert circuit.ports == ["A1", "A2", "Y1", "Y2", "VDD", "VSS"]
    assert len(circuit.devices) == 8
    assert {(device.kind, device.w) for device in circuit.devices} == {("n", 0.55), ("p", 0.9)}
    assert {device.l for device in circuit.devices} == {0.13}
    assert all(device.fingers == 1 for device in circuit.devices)


# Subcircuit reader

def test_continuation_lines():
    text = """\
.subckt cell A
+ Y VDD
+VSS params: size=2
MN1 Y A
* a comment between a card and its continuation
+ VSS VSS sg13_lv_nmos
+ w=0.55u
+l=0.13u
.ends cell
"""
    found = read_subcircuits(text)["cell"]
    print(f"ports {found.ports}, cards {found.cards}")
    assert (found.ports, found.params, found.first, found.last) == (["A", "Y", "VDD", "VSS"], {"size": "2"}, 1, 9)
    [card] = found.cards
    assert (card.line, card.name, card.kind) == (4, "MN1", "m")
    assert (card.nodes, card.values, card.params) == (("Y", "A", "VSS", "VSS"), ("sg13_lv_nmos",),
                                                      {"w": "0.55u", "l": "0.13u"})


def test_comments():
    text = """\
* title line
.SUBCKT cell A Y VDD VSS $ ports
*.PININFO A:I Y:O
   * an indented comment
X1 Y A VSS VSS sg13_lv_nmos w=0.55u ; l=9u
X2 Y A VDD VDD sg13_lv_pmos w=0.9u $ l=9u
C1 Y a$b 1f
R1 a$b VSS 10
$ a whole line
; another
.ENDS
"""
    found = read_subcircuits(text)["cell"]
    print(f"{len(found.cards)} cards: {', '.join(card.name for card in found.cards)}")
    assert found.pins == [(3, ["A:I", "Y:O"])]
    assert [(card.name, card.nodes, card.values, card.params) for card in found.cards] == [
        ("X1", ("Y", "A", "VSS", "VSS"), ("sg13_lv_nmos",), {"w": "0.55u"}),
        ("X2", ("Y", "A", "VDD", "VDD"), ("sg13_lv_pmos",), {"w": "0.9u"}),
        ("C1", ("Y", "a$b"), ("1f",), {}),
        ("R1", ("a$b", "VSS"), ("10",), {}),
    ]


def test_pin_entries_are_left_to_the_cdl_reader():
    found = read_subcircuits(".subckt cell A Y\n*.PININFO Z:Q\nR1 A Y 10\n.ends\n")["cell"]
    assert found.pins == [(2, ["Z:Q"])]


def test_cards_at_their_word_limits():
    text = """\
.subckt cell A Y VDD VSS
M1 Y A VSS VSS nmodel w=1u l=1u
X1 Y sub
X2 A Y VDD VSS sub m=1
C1 A Y 1f
C2 A Y 1f cmodel
D1 A VSS dmodel
D2 A VSS dmodel 2
.ends
"""
    found = read_subcircuits(text)["cell"]
    assert [(card.nodes, card.values) for card in found.cards] == [
        (("Y", "A", "VSS", "VSS"), ("nmodel",)), (("Y",), ("sub",)), (("A", "Y", "VDD", "VSS"), ("sub",)),
        (("A", "Y"), ("1f",)), (("A", "Y"), ("1f", "cmodel")), (("A", "VSS"), ("dmodel",)),
        (("A", "VSS"), ("dmodel", "2")),
    ]


CELL = ".subckt cell A Y VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u\n.ends\n"

GARBLED = {
    "subckt_without_name": (".subckt\n.ends\n", "line 1: .subckt without a name"),
    "subckt_with_only_parameters": (".subckt w=1\n.ends\n", "line 1: .subckt without a name"),
    "ends_without_subckt": (CELL + ".ends\n", "line 4: .ends without .subckt"),
    "ends_of_another_cell": (CELL.replace(".ends", ".ends other"), "line 3: .ends other closes cell"),
    "subckt_inside_subckt": (CELL.replace(".ends", ".subckt inner A\n.ends\n.ends"), "line 3: .subckt inside cell"),
    "missing_ends": (CELL.replace(".ends\n", ""), "subcircuit cell has no .ends"),
    "continuation_first": ("+ A Y\n" + CELL, "line 1: continuation with nothing to continue"),
    "continuation_after_comments": ("* title\n\n+ A Y\n" + CELL, "line 3: continuation with nothing to continue"),
    "transistor_three_nodes": (CELL.replace("X1 Y A VSS VSS sg13_lv_nmos", "M1 Y A VSS sg13_lv_nmos"),
                               "line 2: M1 needs drain, gate, source, bulk and a model"),
    "transistor_five_nodes": (CELL.replace("X1 Y A VSS VSS sg13_lv_nmos", "M1 Y A VSS VSS VSS sg13_lv_nmos"),
                              "line 2: M1 needs drain, gate, source, bulk and a model"),
    "call_without_subcircuit": (CELL.replace("X1 Y A VSS VSS sg13_lv_nmos", "X1"),
                                "line 2: X1 needs its nodes and a subcircuit"),
    "call_with_one_word": (CELL.replace("X1 Y A VSS VSS sg13_lv_nmos", "X1 sg13_lv_nmos"),
                           "line 2: X1 needs its nodes and a subcircuit"),
    "capacitor_one_node": (CELL.replace(".ends", "C1 Y 1f\n.ends"), "line 3: C1 needs two nodes and a value"),
    "resistor_three_nodes": (CELL.replace(".ends", "R1 A Y VSS 10 rmodel\n.ends"),
                             "line 3: R1 needs two nodes and a value"),
    "diode_without_model": (CELL.replace(".ends", "D1 A\n.ends"), "line 3: D1 needs two nodes and a model"),
    "word_after_parameters": (CELL.replace("l=0.13u", "l=0.13u VSS"), "line 2: cannot read the parameter 'VSS'"),
    "empty_parameter": (CELL.replace("l=0.13u", "l="), "line 2: cannot read the parameter 'l='"),
    "parameter_twice": (CELL.replace("l=0.13u", "l=0.13u L=1u"), "line 2: the parameter L is given twice"),
    "port_twice": (CELL.replace("A Y VDD VSS", "A Y A VDD VSS", 1), "line 1: a port is listed twice in cell"),
    "defined_twice": (CELL + CELL, "line 4: cell is defined a second time"),
    "unknown_element": (CELL.replace(".ends", "L1 A Y 1n\n.ends"), "line 3: cannot read the line starting 'L1 A Y'"),
    "unknown_dot_card": (CELL.replace(".ends", ".include other.spice\n.ends"),
                         "line 3: cannot read the line starting '.include other.spice'"),
    "element_outside": ("X1 Y A VSS VSS sg13_lv_nmos\n" + CELL, "line 1: element outside a subcircuit"),
    "no_subcircuit": ("* nothing here\n", "no subcircuit found"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_line_fails(tmp_path, case):
    text, message = GARBLED[case]
    path = write(tmp_path, text, "case.spice")
    with pytest.raises(NetlistError, match="^" + re.escape(f"{path}: {message}") + "$") as caught:
        read_netlist(path)
    print(f"{case}: {caught.value}")


def test_cut_file_says_so_before_its_cut_card(tmp_path):
    path = write(tmp_path, CELL[:CELL.index(" A VSS")], "case.spice")
    with pytest.raises(NetlistError, match=r"cell has no \.ends"):
        read_netlist(path)


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="holds no subcircuit other"):
        read_subcircuit(write(tmp_path, CELL, "case.spice"), "other")


def test_committed_netlists_read():
    paths = sorted(CELLS.glob("*.cdl")) + sorted((CASES / "cells").glob("*.cdl"))
    paths = [path for path in paths if "garbled" not in path.name]
    for path in paths:
        assert read_cdl(path, path.stem).devices
    for path in sorted(CASES.glob("*/*.spice")):
        assert read_netlist(path)
    print(f"{len(paths)} CDL files and {len(list(CASES.glob('*/*.spice')))} SPICE files read")


def test_kit_standard_cells_read():
    require_kit()
    found = read_netlist(kit_stdcells(NetlistError))
    latch, buffer = found["sg13g2_dlhq_1"], found["sg13g2_buf_1"]
    print(f"{len(found)} kit cells, sg13g2_dlhq_1 with {len(latch.cards)} cards")
    assert latch.ports == ["Q", "D", "GATE", "VDD", "VSS"] and len(latch.cards) == 18
    assert buffer.ports == ["X", "A", "VDD", "VSS"] and len(buffer.cards) == 4
    cards = [card for cell in found.values() for card in cell.cards]
    assert all(card.kind == "x" for card in cards)
    assert all(len(card.nodes) == 4 for card in cards if card.values[0] in ("sg13_lv_nmos", "sg13_lv_pmos"))


# CDL syntax

def test_continuation_and_comments(tmp_path):
    path = write(tmp_path, """\
* a comment line
.SUBCKT inv A Y
+ VDD VSS $ ports go on
MN1 Y A VSS VSS sg13_lv_nmos $ model, sizes below
+ w=0.55u
+ l=0.13u
   * an indented comment
MP1 Y A VDD VDD sg13_lv_pmos w=0.90u l=0.13u $ w=9u
.ENDS
""")
    circuit = read_cdl(path, "inv")
    assert circuit.ports == ["A", "Y", "VDD", "VSS"]
    assert [(d.name, d.w, d.l) for d in circuit.devices] == [("MN1", 0.55, 0.13), ("MP1", 0.9, 0.13)]


@pytest.mark.parametrize("sizes, w, l, fingers", [
    ("w=550n l=130n", 0.55, 0.13, 1),
    ("w=0.55e-6 l=0.13e-6", 0.55, 0.13, 1),
    ("W=1.1U L=0.13U", 1.1, 0.13, 1),
    ("w=1.1u l=0.13u nf=2", 1.1, 0.13, 2),
    ("w=1.1u l=0.13u ng=3", 1.1, 0.13, 3),
    ("w=0.55u l=0.13u m=2", 1.1, 0.13, 2),
    ("w=1.1u l=0.13u nf=2 m=3", 3.3, 0.13, 6),
])
def test_sizes(tmp_path, sizes, w, l, fingers):
    path = write(tmp_path, INVERTER.replace("w=0.55u l=0.13u", sizes))
    device = read_cdl(path, "inv").devices[0]
    assert (device.w, device.l, device.fingers) == (pytest.approx(w), pytest.approx(l), fingers)


# Hierarchy

def test_flatten_instance(tmp_path):
    path = write(tmp_path, """\
.SUBCKT half A Y VDD VSS
MN1 Y A low VSS sg13_lv_nmos w=0.55u l=0.13u
MN2 low A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.90u l=0.13u
.ENDS
.SUBCKT pair A Y1 Y2 VDD VSS
Xone A Y1 VDD VSS half
Xtwo A Y2 VDD VSS half
.ENDS
""")
    circuit = read_cdl(path, "pair")
    nets = [(d.name, d.drain, d.gate, d.source, d.bulk) for d in circuit.devices]
    assert circuit.ports == ["A", "Y1", "Y2", "VDD", "VSS"]
    assert nets == [
        ("Xone_MN1", "Y1", "A", "Xone_low", "VSS"),
        ("Xone_MN2", "Xone_low", "A", "VSS", "VSS"),
        ("Xone_MP1", "Y1", "A", "VDD", "VDD"),
        ("Xtwo_MN1", "Y2", "A", "Xtwo_low", "VSS"),
        ("Xtwo_MN2", "Xtwo_low", "A", "VSS", "VSS"),
        ("Xtwo_MP1", "Y2", "A", "VDD", "VDD"),
    ]


# Included files

PAIR = ".SUBCKT pair A Y1 Y2 VDD VSS\nXone A Y1 VDD VSS inv\nXtwo A Y2 VDD VSS inv\n.ENDS\n"


def test_include_from_the_including_folder(tmp_path):
    write(tmp_path, INVERTER, "inv.cdl")
    (tmp_path / "slices").mkdir()
    path = write(tmp_path / "slices", "* pair\n.include ../inv.cdl\n" + PAIR, "pair.cdl")
    circuit = read_cdl(path, "pair")
    found = read_netlist(path)
    print(f"{len(circuit.devices)} devices from {found['inv'].source} and {found['pair'].source}")
    assert [device.name for device in circuit.devices] == ["Xone_MN1", "Xone_MP1", "Xtwo_MN1", "Xtwo_MP1"]
    assert (found["inv"].source, found["pair"].source) == (str(tmp_path / "slices" / "../inv.cdl"), str(path))


def test_include_two_deep_and_quoted(tmp_path):
    write(tmp_path, INVERTER, "inv.cdl")
    write(tmp_path, '.include "inv.cdl"\n' + PAIR, "pair.cdl")
    path = write(tmp_path, ".include 'pair.cdl'\n" + TOP.format("Xboth A Y Z VDD VSS pair").replace(" Y VDD", " Y Z VDD"))
    assert len(read_cdl(path, "top").devices) == 4


def test_file_reached_by_two_includes_is_read_once(tmp_path):
    write(tmp_path, INVERTER, "inv.cdl")
    (tmp_path / "slices").mkdir()
    write(tmp_path, ".include inv.cdl\n" + PAIR, "pair.cdl")
    path = write(tmp_path / "slices", ".include ../inv.cdl\n.include ../pair.cdl\n" + TOP.format("Xone A Y VDD VSS inv"))
    found = read_netlist(path)
    print(f"subcircuits {sorted(found)}")
    assert sorted(found) == ["inv", "pair", "top"]


def test_error_in_an_included_file_names_that_file(tmp_path):
    child = write(tmp_path, INVERTER.replace("sg13_lv_nmos", "nokit_nmos"), "inv.cdl")
    path = write(tmp_path, ".include inv.cdl\n" + PAIR)
    with pytest.raises(NetlistError, match="^" + re.escape(f"{child}: line 2: MN1 uses model 'nokit_nmos'")):
        read_cdl(path, "pair")


INCLUDED = {
    "missing": ({}, ".include absent.cdl\n" + PAIR, "line 1: cannot read the netlist {}/absent.cdl: No such file"),
    "itself": ({}, ".include case.cdl\n" + PAIR, "line 1: .include case.cdl closes a loop"),
    "loop": ({"inv.cdl": ".include case.cdl\n" + INVERTER}, ".include inv.cdl\n" + PAIR,
             "line 1: {}/inv.cdl: line 1: .include case.cdl closes a loop"),
    "defined_twice": ({"inv.cdl": INVERTER}, ".include inv.cdl\n" + INVERTER + PAIR,
                      "line 1: inv.cdl defines inv a second time"),
    "defined_in_two_files": ({"inv.cdl": INVERTER, "other.cdl": INVERTER}, ".include inv.cdl\n.include other.cdl\n"
                             + PAIR, "line 2: other.cdl defines inv a second time"),
    "no_name": ({}, ".include\n" + PAIR, "line 1: .include needs exactly one file name"),
    "two_names": ({"inv.cdl": INVERTER}, ".include inv.cdl inv.cdl\n" + PAIR,
                  "line 1: .include needs exactly one file name"),
    "empty_file": ({"inv.cdl": "* nothing\n"}, ".include inv.cdl\n" + PAIR,
                   "line 1: {}/inv.cdl: no subcircuit found"),
}


@pytest.mark.parametrize("case", sorted(INCLUDED))
def test_bad_include_fails(tmp_path, case):
    files, text, message = INCLUDED[case]
    for name, content in files.items():
        write(tmp_path, content, name)
    path = write(tmp_path, text)
    with pytest.raises(NetlistError, match="^" + re.escape(f"{path}: " + message.format(tmp_path))) as caught:
        read_netlist(path)
    print(f"{case}: {caught.value}")


def test_include_in_text_without_its_file_fails():
    with pytest.raises(NetlistError, match="^line 1: .include in a netlist that is not read from its file$"):
        read_subcircuits(".include inv.cdl\n" + PAIR)


# Refused netlists

def edit(old, new):
    assert old in INVERTER, f"{old!r} is not in the inverter"
    return INVERTER.replace(old, new, 1)


TOP = ".SUBCKT top A Y VDD VSS\n{}\n.ENDS\n"

BAD = {
    "missing_ends": (edit(".ENDS\n", ""), "inv has no .ends"),
    "unknown_model": (edit("sg13_lv_nmos", "nokit_nmos"), "model 'nokit_nmos'"),
    "unknown_parameter": (edit("l=0.13u", "l=0.13u ad=1p"), r"unknown parameters \['ad'\]"),
    "device_outside": ("MN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u\n" + INVERTER, "outside a subcircuit"),
    "bulk_on_vdd": (edit("VSS VSS sg13", "VSS VDD sg13"), "MN1 has its bulk on VDD, not VSS"),
    "unused_port": (edit("A Y VDD", "A B Y VDD"), "port B of inv connects to no device"),
    "no_vdd_port": (edit(" VDD VSS\n", " VSS\n"), "inv has no VDD port"),
    "empty": ("", "no subcircuit found"),
    "words": ("lorem ipsum dolor sit amet\nconsectetur adipiscing\n", "line 1: element outside a subcircuit"),
    "undefined_child": (INVERTER + TOP.format("Xnext A Y VDD VSS nand2"), "Xnext uses undefined subcircuit nand2"),
    "instance_parameter": (INVERTER + TOP.format("Xone A Y VDD VSS inv m=2"), r"Xone has parameters \['m=2'\]"),
    "instance_nodes": (INVERTER + TOP.format("Xone A Y VDD inv"), "Xone connects 3 nets to 4 ports of inv"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_refused(tmp_path, case):
    text, message = BAD[case]
    top = "top" if ".SUBCKT top" in text else "inv"
    with pytest.raises(NetlistError, match=message) as caught:
        read_cdl(write(tmp_path, text), top)
    print(f"{case}: {caught.value}")


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="cannot read .*absent.cdl: No such file"):
        read_cdl(tmp_path / "absent.cdl", "inv")


def test_control_bytes(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_bytes(b"\x00\x01\x02\x03PK\x03\x04\n")
    with pytest.raises(NetlistError, match="outside a subcircuit"):
        read_cdl(path, "inv")


def test_binary_bytes(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(NetlistError):
        read_cdl(path, "inv")


# Pin directions

def test_pin_directions_are_read(tmp_path):
    text = INVERTER.replace(".SUBCKT inv A Y VDD VSS\n", ".SUBCKT inv A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n")
    circuit = read_cdl(write(tmp_path, text), "inv")
    assert circuit.directions == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}


def test_pin_entry_for_a_missing_port_fails(tmp_path):
    text = INVERTER.replace(".SUBCKT inv A Y VDD VSS\n", ".SUBCKT inv A Y VDD VSS\n*.PININFO A:I Z:O\n")
    with pytest.raises(NetlistError, match="Z:O"):
        read_cdl(write(tmp_path, text), "inv")


def test_garbled_pin_entry_fails(tmp_path):
    text = INVERTER.replace(".SUBCKT inv A Y VDD VSS\n", ".SUBCKT inv A Y VDD VSS\n*.PININFO A:Q\n")
    with pytest.raises(NetlistError, match="A:Q"):
        read_cdl(write(tmp_path, text), "inv")
