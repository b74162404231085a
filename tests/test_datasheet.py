"""Datasheet writer."""

import shutil

import pytest

from colser.benches import upset
from colser.views.datasheet import DatasheetError, charge_text, main, port_rows, read_values, rect_text, upset_rows, write
from colser.views.liberty import CellData, library
from colser.logic import read_logic
from colser.netlist import NetlistError
from colser.spice import Corner
from colser.strikes import Outcome, StrikesError, write_results
from conftest import CASES, ROOT, require_kit

HEADER = "row,where,value,unit,netlist\n"
UPSET = CASES / "datasheet"
CORNERS = ["tt", "ss"]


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
                 report, ROOT / "lef" / "hzinv_1.lef", ROOT / "cells" / "hzinv_1.logic.toml",
                 ROOT / "cells" / "hzinv_1.cdl", tmp_path / "no_upset")
    assert "| Least spaced-node distance | 2.002 um, Y1 (N/P) and Y2 (N/P) |" in text
    assert "| Spaced-node rows measured | 1 |" in text
    assert "| hzinv_hold | 1.5 | 3 | % |" in text
    assert "Kit sg13g2_einvn_2" in text

    # Check that the ports come first and that the cell without a bench says so
    assert text.index("## Ports") < text.index("## Size")
    assert "| Y1 | output | Inverse of A, copy 1 (function `!A1`, high impedance while `A1 ^ A2`) |" in text
    assert "## Critical charge\n\nNo upset bench strikes hzinv_1.\n" in text
    print("hzinv_1: ports first, no upset bench")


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
                 ROOT / "cells" / "hzlat_1.logic.toml", ROOT / "cells" / "hzlat_1.cdl", UPSET)
    print(text)
    assert text.index("## Ports") < text.index("## Size")
    assert "| GATE2 | input | Clock, copy 2, transparent while high |" in text
    assert "| Q1 | output | Stored value, copy 1 (function `IQ`) |" in text
    assert "In the functions, IQ is the value that the latch holds." in text
    assert "| nq3 | 150.10 fC | 96.75 fC | flipped by 5000 ps (stored0) | flipped by 500 ps (stored1), 5000 ps (stored1) |" in text
    assert f"Source: `{(UPSET / 'hzlat_1_tt.csv').as_posix()}` and `{(UPSET / 'hzlat_1_ss.csv').as_posix()}`" in text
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
              ROOT / "cells" / "hzlat_1.logic.toml", ROOT / "cells" / "hzlat_1.cdl", UPSET)


def test_main_reads_the_upset_folder(tmp_path):
    require_kit()
    if not (ROOT / "build" / "report" / "hzlat_1.json").is_file():
        pytest.fail("build/report/hzlat_1.json is missing; run make first")
    rows = values(tmp_path, "hzlat_flips,tt,0,cases,layout\nhzlat_rect_flips,tt,0,cases,layout\n")
    common = ["--lib", str(ROOT / "lib"), "--values", str(rows), "--report", str(ROOT / "build" / "report"),
              "--lef", str(ROOT / "lef"), "--cells-dir", str(ROOT / "cells"), "--out", str(tmp_path / "sheets")]
    assert main(["hzlat_1", "--upset", str(UPSET)] + common) == 0
    assert "| nq1 | 286.52 fC | 198.40 fC | held | held |" in (tmp_path / "sheets" / "hzlat_1.md").read_text()
    print("main: --upset read")

    # Check that an empty upset folder stops the writer
    assert main(["hzlat_1", "--upset", str(tmp_path / "none")] + common) == 1
    print("main: empty upset folder refused")


# Ports

def test_hzinv_ports():
    logic = read_logic(ROOT / "cells" / "hzinv_1.logic.toml", "hzinv_1")
    rows = port_rows("hzinv_1", logic, "hzinv_1.logic.toml", ROOT / "cells" / "hzinv_1.cdl")
    print(rows)
    assert [row[:2] for row in rows] == [("A1", "input"), ("A2", "input"), ("Y1", "output"), ("Y2", "output"),
                                        ("VDD", "supply"), ("VSS", "ground")]
    assert rows[0][2] == "Input A, copy 1"
    assert rows[3][2] == "Inverse of A, copy 2 (function `!A1`, high impedance while `A1 ^ A2`)"


def test_hzlat_ports_follow_the_subckt_line():
    logic = read_logic(ROOT / "cells" / "hzlat_1.logic.toml", "hzlat_1")
    rows = port_rows("hzlat_1", logic, "hzlat_1.logic.toml", ROOT / "cells" / "hzlat_1.cdl")
    print(rows)
    assert [row[0] for row in rows] == ["D1", "D2", "GATE1", "GATE2", "Q1", "Q2", "VDD", "VSS"]
    assert rows[4] == ("Q1", "output", "Stored value, copy 1 (function `IQ`)")


@pytest.mark.parametrize("changes, message", [
    ([("A1:I A2:I", "A1:I")], "gives no direction for A2"),
    ([("Y1:O", "Y1:I")], "gives Y1 the direction I, but .* makes it output"),
    ([("A2:I", "A2:O")], "gives A2 the direction O, but .* makes it input"),
    ([("A2 ", "B2 "), ("A2:", "B2:")], "has the ports B2, which .* does not describe"),
    ([("hzinv_1 A1 A2 Y1", "hzinv_1 A1 Y1"), ("A2:I ", "")], "describes the ports A2, which .* lacks"),
])
def test_ports_that_disagree_with_the_cdl_fail(tmp_path, changes, message):
    logic = read_logic(ROOT / "cells" / "hzinv_1.logic.toml", "hzinv_1")
    text = (ROOT / "cells" / "hzinv_1.cdl").read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    cdl = tmp_path / "hzinv_1.cdl"
    cdl.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        port_rows("hzinv_1", logic, "hzinv_1.logic.toml", cdl)
    print(f"{changes}: refused")


def test_logic_without_ports_fails(tmp_path):
    path = tmp_path / "hzinv_1.logic.toml"
    text = (ROOT / "cells" / "hzinv_1.logic.toml").read_text()
    path.write_text(text[:text.index("[ports]")] + text[text.index("[outputs.Y1]"):])
    with pytest.raises(DatasheetError, match=r"no \[ports\] table"):
        port_rows("hzinv_1", read_logic(path, "hzinv_1"), path, ROOT / "cells" / "hzinv_1.cdl")


def test_missing_cdl_fails(tmp_path):
    logic = read_logic(ROOT / "cells" / "hzinv_1.logic.toml", "hzinv_1")
    with pytest.raises(NetlistError, match="cannot read"):
        port_rows("hzinv_1", logic, "hzinv_1.logic.toml", tmp_path / "hzinv_1.cdl")


# Critical charge

COLUMNS = "corner,state,node,level_v,push,peak_v,qcrit_fc,qcrit_bound,hit_1000fc,rect_50ps,rect_500ps,rect_5000ps,miss\n"


def strike(corner, state, node, charge=None, rects=("held", "held", "held"), push="up", top="held"):
    """One results row, which no hit up to 1000 fC flips where charge is None, with top as that hit's outcome."""
    qcrit, bound, hit = ("1000.00", 1, top) if charge is None else (f"{charge:.2f}", 0, "nq1/nq2 output")
    miss = "yes" if charge is not None or any("/" in rect for rect in rects) else "no"
    return f"{corner},{state},{node},0.0000,{push},2.2000,{qcrit},{bound},{hit},{','.join(rects)},{miss}\n"


def results(tmp_path, tt, ss):
    folder = tmp_path / "upset"
    folder.mkdir(exist_ok=True)
    (folder / "hzlat_1_tt.csv").write_text(COLUMNS + tt)
    (folder / "hzlat_1_ss.csv").write_text(COLUMNS + ss)
    return folder


def changed_case(tmp_path, corner, old, new):
    """The cases folder with one replacement in one corner's file."""
    folder = tmp_path / "upset"
    shutil.copytree(UPSET, folder, dirs_exist_ok=True)
    path = folder / f"hzlat_1_{corner}.csv"
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))
    return folder


def test_case_files_read():
    table, paths = upset_rows("hzlat_1", UPSET, CORNERS)
    shown = {net: ([charge_text(charge) for charge in charges], [rect_text(flips) for flips in rects])
             for net, charges, rects in table}
    print(shown)
    assert list(shown) == ["Q1", "nq1", "nq3"]
    assert shown["Q1"] == (["> 1000 fC", "> 1000 fC"], ["held", "held"])
    assert shown["nq1"] == (["286.52 fC", "198.40 fC"], ["held", "held"])
    assert shown["nq3"] == (["150.10 fC", "96.75 fC"],
                            ["flipped by 5000 ps (stored0)", "flipped by 500 ps (stored1), 5000 ps (stored1)"])
    assert paths == [UPSET / "hzlat_1_tt.csv", UPSET / "hzlat_1_ss.csv"]


@pytest.mark.parametrize("stored0, stored1, least", [
    (120.5, 340.25, "120.50 fC"),
    (340.25, 120.5, "120.50 fC"),
    (None, 250.0, "250.00 fC"),
    (250.0, None, "250.00 fC"),
    (None, None, "> 1000 fC"),
    (1000.0, None, "1000.00 fC"),
])
def test_least_charge_over_both_states(tmp_path, stored0, stored1, least):
    tt = strike("tt", "stored0", "nq1", stored0) + strike("tt", "stored1", "nq1", stored1)
    ss = strike("ss", "stored0", "nq1", stored1) + strike("ss", "stored1", "nq1", stored0)
    table, _ = upset_rows("hzlat_1", results(tmp_path, tt, ss), CORNERS)
    shown = [charge_text(charge) for charge in table[0][1]]
    print(f"stored0 {stored0}, stored1 {stored1}: {shown}")
    assert shown == [least, least]


@pytest.mark.parametrize("moved, flipped", [("stored0", "stored1"), ("stored1", "stored0")])
def test_output_only_row_beside_a_flip(tmp_path, moved, flipped):
    rows = {corner: strike(corner, moved, "Q1", top="output") + strike(corner, flipped, "Q1", 640.0)
            for corner in CORNERS}
    table, _ = upset_rows("hzlat_1", results(tmp_path, rows["tt"], rows["ss"]), CORNERS)
    shown = [charge_text(charge) for charge in table[0][1]]
    print(f"Q1 moved alone in {moved}, flipped at 640 fC in {flipped}: {shown}")
    assert shown == ["640.00 fC", "640.00 fC"]


def test_output_only_row_alone(tmp_path):
    rows = {corner: strike(corner, "stored0", "Q1", top="output") + strike(corner, "stored1", "Q1", top="output")
            for corner in CORNERS}
    table, _ = upset_rows("hzlat_1", results(tmp_path, rows["tt"], rows["ss"]), CORNERS)
    assert [charge_text(charge) for charge in table[0][1]] == ["> 1000 fC", "> 1000 fC"]


@pytest.mark.parametrize("up, down, least", [
    (35.5, 410.0, "35.50 fC"),
    (410.0, 35.5, "35.50 fC"),
    (None, 35.5, "35.50 fC"),
    (35.5, None, "35.50 fC"),
    (None, None, "> 1000 fC"),
])
def test_least_charge_over_both_pushes(tmp_path, up, down, least):
    tt = (strike("tt", "stored0", "pa1", up) + strike("tt", "stored0", "pa1", down, push="down")
          + strike("tt", "stored1", "pa1"))
    ss = (strike("ss", "stored0", "pa1", push="down") + strike("ss", "stored0", "pa1", down)
          + strike("ss", "stored1", "pa1", up))
    table, _ = upset_rows("hzlat_1", results(tmp_path, tt, ss), CORNERS)
    shown = [charge_text(charge) for charge in table[0][1]]
    print(f"pa1 pushed up {up}, down {down}: {shown}")
    assert shown == [least, least]


def test_rectangular_flip_of_either_push(tmp_path):
    flipped = ("held", "nq1/nq2", "held")
    tt = (strike("tt", "stored0", "pa1") + strike("tt", "stored0", "pa1", rects=flipped, push="down")
          + strike("tt", "stored1", "pa1"))
    ss = strike("ss", "stored0", "pa1") + strike("ss", "stored1", "pa1", push="down")
    table, _ = upset_rows("hzlat_1", results(tmp_path, tt, ss), CORNERS)
    assert [rect_text(flips) for flips in table[0][2]] == ["flipped by 500 ps (stored0)", "held"]


@pytest.mark.parametrize("stored0, stored1, shown", [
    (("held", "held", "held"), ("held", "held", "held"), "held"),
    (("nq1/nq2", "held", "held"), ("held", "held", "held"), "flipped by 50 ps (stored0)"),
    (("held", "held", "held"), ("held", "held", "output"), "held"),
    (("output", "held", "held"), ("held", "nq1/nq2", "output"), "flipped by 500 ps (stored1)"),
    (("held", "held", "nq1/nq2 output"), ("held", "nq1/nq2", "nq1/nq2"),
     "flipped by 500 ps (stored1), 5000 ps (stored0, stored1)"),
])
def test_rectangular_flips_in_either_state(tmp_path, stored0, stored1, shown):
    tt = strike("tt", "stored0", "nq1", rects=stored0) + strike("tt", "stored1", "nq1", rects=stored1)
    ss = strike("ss", "stored0", "nq1") + strike("ss", "stored1", "nq1")
    table, _ = upset_rows("hzlat_1", results(tmp_path, tt, ss), CORNERS)
    print(f"{stored0} and {stored1}: {rect_text(table[0][2][0])}")
    assert rect_text(table[0][2][0]) == shown and rect_text(table[0][2][1]) == "held"


def test_results_written_by_the_bench_read(tmp_path):
    cases = [(net, state) for net in ("nq1", "nq3") for state in ("stored0", "stored1")]
    thresholds = {("nq1", "stored1"): 300.0}

    def run(strikes, title):
        outcomes = {}
        for hit in strikes:
            if hit.pulse == "dexp":
                flip = hit.size >= thresholds.get((hit.net, hit.state), float("inf"))
            else:
                flip = (hit.net, hit.state, hit.size) == ("nq3", "stored0", 5000)
            outcomes[hit] = Outcome((("nq1", "nq2"),) if flip else (), flip)
        return outcomes

    folder = tmp_path / "upset"
    searches, rects = upset.search(cases, run)
    reference = {state: {"nq1": 0.0, "nq3": 1.2} for state in ("stored0", "stored1")}
    push = {case: 1 for case in cases}
    for corner in CORNERS:
        write_results(folder / f"hzlat_1_{corner}.csv", upset.rows(corner, searches, rects, reference, push))
    table, _ = upset_rows("hzlat_1", folder, CORNERS)
    print(table)
    charge = table[0][1][0]
    assert 300.0 <= charge <= 300.0 * 1.01 and table[0][1][1] == charge
    assert charge_text(table[1][1][0]) == "> 1000 fC"
    assert rect_text(table[1][2][0]) == "flipped by 5000 ps (stored0)"


@pytest.mark.parametrize("corner, old, new, message", [
    ("tt", "412.37", "lots", "qcrit_fc reads 'lots'"),
    ("ss", "96.75", "nan", "qcrit_fc reads 'nan'"),
    ("tt", "0.0000,up,1.1874", "low,up,1.1874", "level_v reads 'low'"),
    ("ss", "2.0807", "", "peak_v reads ''"),
    ("tt", "412.37,0", "412.37,2", "qcrit_bound reads '2'"),
    ("tt", "2.2683,1000.00,1", "2.2683,999.99,1", "qcrit_bound is 1, but qcrit_fc reads 999.99"),
    ("tt", "412.37", "1000.01", "outside 0 to 1000 fC"),
    ("tt", "412.37", "0.00", "outside 0 to 1000 fC"),
    ("tt", "412.37,0,nq1/nq2 nq3/nq4 output", "412.37,0,held", "qcrit_bound is 0, but the 1000 fC hit reads 'held'"),
    ("ss", "nq1/nq2 nq3/nq4 output,held", "nq1/nq2 nq3/nq4 output,", "rect_50ps reads ''"),
    ("ss", "1.1502,96.75,0,nq3/nq4 output,held,nq3/nq4", "1.1502,96.75,0,nq3/nq4 output,held,flipped",
     "rect_500ps reads 'flipped'"),
    ("tt", "2.2683,1000.00,1,held", "2.2683,1000.00,1,nq1/nq2", "qcrit_bound is 1, but the 1000 fC hit"),
    ("tt", "412.37,0,nq1/nq2 nq3/nq4 output", "412.37,0,output",
     "qcrit_bound is 0, but the 1000 fC hit reads 'output'"),
    ("tt", "412.37,0,nq1/nq2 nq3/nq4 output", "412.37,0,output nq1/nq2", "hit_1000fc reads 'output nq1/nq2'"),
    ("tt", "2.2683,1000.00,1,held,held,held,held,no", "2.2683,1000.00,1,held,held,held,output,yes",
     "miss reads 'yes', but the hits give 'no'"),
    ("tt", "2.2683,1000.00,1,held,held,held,held,no", "2.2683,1000.00,1,held,held,nq1/nq2,held,no",
     "miss reads 'no', but the hits give 'yes'"),
    ("tt", "corner,state", "corner,extra,state", "not those of the upset bench"),
    ("tt", ",miss\n", "\n", "not those of the upset bench"),
    ("tt", "qcrit_fc,", "qcrit,", "not those of the upset bench"),
    ("tt", ",yes\ntt,stored1,Q1", "\ntt,stored1,Q1", "does not have the 13 fields"),
    ("tt", ",yes\ntt,stored1,Q1", ",yes,no\ntt,stored1,Q1", "does not have the 13 fields"),
    ("ss", "ss,stored0,Q1", "tt,stored0,Q1", "the corner is 'tt', not ss"),
    ("tt", "tt,stored1,Q1", "tt,stored2,Q1", "the state 'stored2' is not one of stored0, stored1"),
    ("tt", "tt,stored1,Q1", "tt,stored1,", "the node is empty"),
    ("tt", "tt,stored1,nq3,0.0000,up", "tt,stored1,nq1,0.0000,down", "nq1 pushed down is listed twice for stored1"),
    ("ss", "ss,stored0,nq3,1.0800,down", "ss,stored1,nq3,1.0800,up", "nq3 pushed up is listed twice for stored1"),
    ("tt", "0.0000,up,1.1874", "0.0000,sideways,1.1874", "the push reads 'sideways', not down or up"),
    ("ss", "1.0800,down,-0.9407", "1.0800,,-0.9407", "the push reads '', not down or up"),
])
def test_garbled_results_fail(tmp_path, corner, old, new, message):
    folder = changed_case(tmp_path, corner, old, new)
    with pytest.raises(StrikesError, match=message):
        upset_rows("hzlat_1", folder, CORNERS)
    print(f"{corner} {old!r} to {new!r}: refused")


@pytest.mark.parametrize("missing", ["tt", "ss"])
def test_missing_corner_file_fails(tmp_path, missing):
    folder = tmp_path / "upset"
    shutil.copytree(UPSET, folder)
    (folder / f"hzlat_1_{missing}.csv").unlink()
    with pytest.raises(StrikesError, match=f"cannot read the upset results .*hzlat_1_{missing}.csv"):
        upset_rows("hzlat_1", folder, CORNERS)
    print(f"no {missing} file: refused")


def test_corner_without_strikes_fails(tmp_path):
    folder = results(tmp_path, strike("tt", "stored0", "nq1") + strike("tt", "stored1", "nq1"), "")
    with pytest.raises(StrikesError, match="holds no strike"):
        upset_rows("hzlat_1", folder, CORNERS)


@pytest.mark.parametrize("short", ["tt", "ss"])
def test_net_missing_from_one_corner_fails(tmp_path, short):
    both = {corner: strike(corner, "stored0", "nq1") + strike(corner, "stored1", "nq1") for corner in CORNERS}
    extra = {corner: strike(corner, "stored0", "nq3") + strike(corner, "stored1", "nq3") for corner in CORNERS}
    rows = {corner: both[corner] + (extra[corner] if corner != short else "") for corner in CORNERS}
    longer = "ss" if short == "tt" else "tt"
    with pytest.raises(DatasheetError, match=f"nq3 struck at {longer} but not at {short}"):
        upset_rows("hzlat_1", results(tmp_path, rows["tt"], rows["ss"]), CORNERS)
    print(f"nq3 missing at {short}: refused")


@pytest.mark.parametrize("state", ["stored0", "stored1"])
def test_net_missing_a_state_fails(tmp_path, state):
    other = "stored1" if state == "stored0" else "stored0"
    tt = strike("tt", "stored0", "nq1") + strike("tt", "stored1", "nq1") + strike("tt", other, "nq3")
    ss = strike("ss", "stored0", "nq1") + strike("ss", "stored1", "nq1")
    with pytest.raises(StrikesError, match=f"nq3 has no row for {state}"):
        upset_rows("hzlat_1", results(tmp_path, tt, ss), CORNERS)
