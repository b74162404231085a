"""CDL reader."""

from pathlib import Path

import pytest

from colser.netlist import NetlistError, read_cdl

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


# Syntax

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


# Refused netlists

def edit(old, new):
    assert old in INVERTER, f"{old!r} is not in the inverter"
    return INVERTER.replace(old, new, 1)


TOP = ".SUBCKT top A Y VDD VSS\n{}\n.ENDS\n"

BAD = {
    "missing_ends": (edit(".ENDS\n", ""), "inv has no .ENDS"),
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
