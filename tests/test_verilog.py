"""Verilog writer."""

import shutil
import subprocess

import pytest

from colser.libread import parse
from colser.logic import read_logic
from colser.views.verilog import VerilogError, arc_delays, constraint_limits, delays_text, limit, module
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


# hzlat_1

def table(kind, value):
    return (f'{kind} (t) {{ index_1 ("0.05, 0.2"); index_2 ("0.001, 0.01"); '
            f'values ("{value}, {value}", "{value}, {value}"); }}')


def storage_library(cell, data, clocks, kinds, drop=None, setup=0.09, hold=-0.08):
    """Arcs from every copy to every output, and every data copy checked against every clock copy."""
    pins = []
    for output in ("Q1", "Q2"):
        arcs = []
        for related, kind in [(pin, "combinational") for pin in data if kinds[0]] + [(pin, "rising_edge") for pin in clocks]:
            if (related, kind) != drop and (related, kind, output) != drop:
                arcs.append(f'timing () {{ related_pin : "{related}"; timing_type : {kind}; '
                            f'{table("cell_rise", 0.2)} {table("cell_fall", 0.25)} }}')
        pins.append(f"pin ({output}) {{ {' '.join(arcs)} }}")
    for pin in data:
        checks = []
        for clock in clocks:
            for kind, value in ((f"setup_{kinds[1]}", setup), (f"hold_{kinds[1]}", hold)):
                if (pin, kind) != drop and (pin, kind, clock) != drop:
                    checks.append(f'timing () {{ related_pin : "{clock}"; timing_type : {kind}; '
                                  f'{table("rise_constraint", value)} {table("fall_constraint", value + 0.01)} }}')
        pins.append(f"pin ({pin}) {{ {' '.join(checks)} }}")
    return parse(f"library (x) {{ cell ({cell}) {{ " + " ".join(pins) + " } }").child("cell", cell)


def hzlat_library(setup=0.09, hold=-0.08, drop=None):
    return storage_library("hzlat_1", ("D1", "D2"), ("GATE1", "GATE2"), (True, "falling"), drop, setup, hold)


def hzlat_logic():
    return read_logic(ROOT / "cells" / "hzlat_1.logic.toml", "hzlat_1")


def test_hzlat_paths_and_limits():
    text = module(hzlat_logic(), hzlat_library(), "x.lib")
    print(text)
    assert "(D2 => Q2) = (0.2000, 0.2500);" in text and "(D1 => Q2) = (0.2000, 0.2500);" in text
    assert "(posedge GATE1 => (Q1 : D1)) = (0.2000, 0.2500);" in text
    assert "(posedge GATE2 => (Q1 : D1)) = (0.2000, 0.2500);" in text
    assert "$setuphold(negedge GATE2, posedge D2, 0.0900, -0.0800);" in text
    assert "$setuphold(negedge GATE1, negedge D1, 0.1000, -0.0700);" in text
    assert "$setuphold(negedge GATE2, negedge D1, 0.1000, -0.0700);" in text
    assert text.count(" => ") == 8 and text.count("$setuphold") == 8
    assert "assign Q1 = IQ;" in text and "IQN" not in text


def test_limits_round_up():
    assert limit(0.09221) == "0.0923"
    assert limit(0.0922) == "0.0922"
    assert limit(-0.09229) == "-0.0922"
    assert limit(-0.0922) == "-0.0922"


def test_greatest_limit_is_taken_in_both_orders():
    for order in ((0.09, 0.12), (0.12, 0.09)):
        tables = " ".join(f'timing () {{ related_pin : "GATE1"; timing_type : setup_falling; {table("rise_constraint", value)} }}'
                          for value in order)
        cell = parse(f"library (x) {{ cell (c) {{ pin (D1) {{ {tables} }} }} }}").child("cell", "c")
        assert constraint_limits(cell, "D1", "GATE1") == {("setup_falling", "rise"): pytest.approx(0.12)}


@pytest.mark.parametrize("drop, message", [(("GATE2", "rising_edge"), "no rising_edge arc from GATE2"),
                                           (("D1", "combinational"), "no combinational arc from D1"),
                                           (("D2", "combinational", "Q1"), "no combinational arc from D2 to Q1"),
                                           (("D2", "hold_falling"), "no setup and hold of a rise at D2"),
                                           (("D1", "setup_falling", "GATE2"), "at D1 against GATE2")])
def test_missing_latch_entry_fails(drop, message):
    with pytest.raises(VerilogError, match=message):
        module(hzlat_logic(), hzlat_library(drop=drop), "x.lib")


BENCH = """\
`timescale 1ns/1ps
module bench;
  reg D1, D2, GATE1, GATE2;
  wire Q1, Q2;
  hzlat_1 dut (.Q1(Q1), .Q2(Q2), .D1(D1), .D2(D2), .GATE1(GATE1), .GATE2(GATE2));
  task show; begin #1 $display("STEP %b%b%b%b %b%b", D1, D2, GATE1, GATE2, Q1, Q2); end endtask
  initial begin
    {D1, D2, GATE1, GATE2} = 4'b0000; show;
    {D1, D2, GATE1, GATE2} = 4'b1111; show;
    {D1, D2, GATE1, GATE2} = 4'b1100; show;
    {D1, D2, GATE1, GATE2} = 4'b0000; show;
    {D1, D2, GATE1, GATE2} = 4'b0010; show;
    {D1, D2, GATE1, GATE2} = 4'b0011; show;
    {D1, D2, GATE1, GATE2} = 4'b1011; show;
    {D1, D2, GATE1, GATE2} = 4'b0111; show;
    {D1, D2, GATE1, GATE2} = 4'bx111; show;
    {D1, D2, GATE1, GATE2} = 4'b1111; show;
    {D1, D2, GATE1, GATE2} = 4'b11x1; show;
    {D1, D2, GATE1, GATE2} = 4'b00x1; show;
    $finish;
  end
endmodule
"""


def test_hzlat_model_in_icarus(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not on PATH")
    (tmp_path / "hzlat_1.v").write_text(module(hzlat_logic(), hzlat_library(), "x.lib"))
    (tmp_path / "bench.v").write_text(BENCH)
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.v", "hzlat_1.v"], cwd=tmp_path, check=True)
    output = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    steps = [line.split()[2] for line in output.splitlines() if line.startswith("STEP")]
    print(output)

    # Unknown at power-up, then written; unequal copies of D or GATE leave the stored value, unknowns spoil it
    assert steps == ["xx", "11", "11", "11", "11", "00", "00", "00", "xx", "11", "11", "xx"]


# hzdff_1

def hzdff_library(drop=None):
    return storage_library("hzdff_1", ("D1", "D2"), ("CLK1", "CLK2"), (False, "rising"), drop)


def hzdff_logic():
    return read_logic(ROOT / "cells" / "hzdff_1.logic.toml", "hzdff_1")


def test_hzdff_paths_and_limits():
    text = module(hzdff_logic(), hzdff_library(), "x.lib")
    print(text)
    assert "(posedge CLK2 => (Q1 : D1)) = (0.2000, 0.2500);" in text
    assert "(posedge CLK1 => (Q2 : D2)) = (0.2000, 0.2500);" in text
    assert "$setuphold(posedge CLK2, posedge D1, 0.0900, -0.0800);" in text
    assert "$setuphold(posedge CLK1, negedge D2, 0.1000, -0.0700);" in text
    assert text.count(" => ") == 4 and text.count("$setuphold") == 8
    assert "(D1 =>" not in text and "reg IQ, IQ_MASTER;" in text


@pytest.mark.parametrize("drop, message", [(("CLK2", "rising_edge", "Q2"), "no rising_edge arc from CLK2 to Q2"),
                                           (("D2", "setup_rising", "CLK1"), "at D2 against CLK1")])
def test_missing_flop_entry_fails(drop, message):
    with pytest.raises(VerilogError, match=message):
        module(hzdff_logic(), hzdff_library(drop=drop), "x.lib")


FLOP_BENCH = """\
`timescale 1ns/1ps
module bench;
  reg D1, D2, CLK1, CLK2;
  wire Q1, Q2;
  hzdff_1 dut (.Q1(Q1), .Q2(Q2), .D1(D1), .D2(D2), .CLK1(CLK1), .CLK2(CLK2));
  task show; begin #1 $display("STEP %b%b%b%b %b%b", D1, D2, CLK1, CLK2, Q1, Q2); end endtask
  initial begin
    {D1, D2, CLK1, CLK2} = 4'b1100; show;
    {D1, D2, CLK1, CLK2} = 4'b1111; show;
    {D1, D2, CLK1, CLK2} = 4'b0011; show;
    {D1, D2, CLK1, CLK2} = 4'b0000; show;
    {D1, D2, CLK1, CLK2} = 4'b0010; show;
    {D1, D2, CLK1, CLK2} = 4'b0011; show;
    {D1, D2, CLK1, CLK2} = 4'b1000; show;
    {D1, D2, CLK1, CLK2} = 4'b1011; show;
    {D1, D2, CLK1, CLK2} = 4'b1100; show;
    {D1, D2, CLK1, CLK2} = 4'b11x0; show;
    {D1, D2, CLK1, CLK2} = 4'b1111; show;
    {D1, D2, CLK1, CLK2} = 4'b0000; show;
    {D1, D2, CLK1, CLK2} = 4'b00x1; show;
    $finish;
  end
endmodule
"""


def test_hzdff_model_in_icarus(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not on PATH")
    (tmp_path / "hzdff_1.v").write_text(module(hzdff_logic(), hzdff_library(), "x.lib"))
    (tmp_path / "bench.v").write_text(FLOP_BENCH)
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.v", "hzdff_1.v"], cwd=tmp_path, check=True)
    output = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    steps = [line.split()[2] for line in output.splitlines() if line.startswith("STEP")]
    print(output)

    # Unknown until the first edge; Q moves only when both clock copies have risen, and unequal
    # copies of D leave the master at its value; an unknown clock spoils the master or the slave
    assert steps == ["xx", "11", "11", "11", "11", "00", "00", "00", "00", "00", "11", "11", "xx"]
