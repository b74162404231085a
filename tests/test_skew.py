"""Skew bench."""

import shutil

import pytest

from colser.views.characterise import Cell
from colser.libread import read, table_value
from colser.logic import read_logic
from colser.benches.skew import (LEAD_RANGE, LOAD, SLEW, Bench, Case, SkewError, cases_for, main, offsets, predict,
                         read_prediction, sta_script)
from colser.spice import Corner, prepare
from conftest import ROOT, flat_netlist, require_kit

TT = Corner("tt", "tt", 1.2, 25)
LIBERTY = ROOT / "lib" / "colser_tt.lib"


def logic_of(cell):
    return read_logic(ROOT / "cells" / f"{cell}.logic.toml", cell)


def test_cases_cover_both_orders():
    flop = cases_for(logic_of("hzdff_1"))
    latch = cases_for(logic_of("hzlat_1"))

    # Each skew in both orders and both edges; copies together once
    assert len([c for c in latch if c.figure == "delay"]) == 2 * (1 + 3 * 2)
    assert not [c for c in latch if c.figure == "setup"]
    assert len([c for c in flop if c.figure == "setup" and c.pair == "data"]) == 2 * (1 + 3 * 2)
    assert len([c for c in flop if c.figure == "setup" and c.pair == "clock"]) == 2 * 3 * 2
    assert offsets(Case("delay", "clock", 1, 0.1, "rise")) == (0.1, 0.0)
    assert offsets(Case("delay", "clock", 2, 0.05, "rise")) == (0.0, 0.05)


@pytest.mark.parametrize("case", [Case("setup", "data", 2, 0.1, "rise"), Case("setup", "data", 1, 0.2, "fall"),
                                  Case("setup", "clock", 1, 0.05, "rise"), Case("setup", "clock", 2, 0.2, "fall")])
def test_setup_deck_puts_d1_at_the_lead(case):
    bench = Bench(Cell("hzdff_1", ROOT / "cells" / "hzdff_1.cdl", logic_of("hzdff_1")), TT)
    for lead in LEAD_RANGE:
        deck, judged = bench.setup_deck(case, lead)
        centers = {}
        for line in deck.splitlines():
            if line.startswith("V") and "PWL" in line:
                values = line.split("PWL(")[1].rstrip(")").split()
                times = [float(value.rstrip("n")) for value in values[2::2]]
                centers[line.split()[1]] = (times[-2] + times[-1]) / 2
                assert times == sorted(times) and times[0] > 0
        data_offsets = offsets(case) if case.pair == "data" else (0.0, 0.0)
        clock_offsets = offsets(case) if case.pair == "clock" else (0.0, 0.0)
        assert centers["clk1"] - centers["d1"] == pytest.approx(lead)
        assert centers["d2"] - centers["d1"] == pytest.approx(data_offsets[1] - data_offsets[0])
        assert centers["clk2"] - centers["clk1"] == pytest.approx(clock_offsets[1] - clock_offsets[0])
        assert judged > max(centers.values())


# OpenSTA reports

DELAY_REPORT = """\
Startpoint: u (rising edge-triggered flip-flop clocked by clk)
Endpoint: q1 (output port)
   0.10    0.10   clock network delay (ideal)
           0.30    0.40 ^ u/Q1 (hzdff_1)
                           0.40   data arrival time
"""

SETUP_REPORT = """\
max_delay/setup group clk

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
u/D2 (hzdff_1)                          9.88    9.10    0.78 (MET)
u/D1 (hzdff_1)                          9.88    9.00    0.88 (MET)
"""


def test_delay_is_read_from_the_clock_copy_one():
    assert read_prediction(DELAY_REPORT, Case("delay", "clock", 2, 0.1, "rise")) == pytest.approx(0.40)
    assert read_prediction(DELAY_REPORT, Case("delay", "clock", 1, 0.1, "rise")) == pytest.approx(0.30)


def test_setup_takes_the_least_slack_in_both_orders():
    case = Case("setup", "data", 2, 0.1, "rise")
    lines = SETUP_REPORT.splitlines()
    swapped = "\n".join(lines[:5] + [lines[6], lines[5]]) + "\n"
    for text in (SETUP_REPORT, swapped):
        # Lead of D1 = 1 ns of margin less the least slack
        assert read_prediction(text, case) == pytest.approx(1.0 - 0.78)


@pytest.mark.parametrize("text, message", [
    ("", "0 data arrival times"),
    (DELAY_REPORT + DELAY_REPORT, "2 data arrival times"),
    ("Error: cell hzdff_1 not found\n" + DELAY_REPORT, "sta: Error"),
    (DELAY_REPORT.replace("0.40   data", "0.4O   data"), "0 data arrival times"),
])
def test_garbled_delay_report_fails(text, message):
    with pytest.raises(SkewError, match=message):
        read_prediction(text, Case("delay", "clock", 2, 0.1, "rise"))


def test_garbled_setup_report_fails():
    with pytest.raises(SkewError, match="1 setup rows"):
        read_prediction("\n".join(SETUP_REPORT.splitlines()[:-1]) + "\n", Case("setup", "data", 2, 0.1, "rise"))


def test_script_sets_the_late_copy():
    logic = logic_of("hzdff_1")
    text = sta_script("x.lib", logic, Case("delay", "clock", 2, 0.2, "fall"))
    assert "set_clock_latency 0.2 [get_ports clk2]" in text and "set_clock_latency 0 [get_ports clk1]" in text
    assert "-fall_to [get_ports q1]" in text
    text = sta_script("x.lib", logic, Case("setup", "data", 1, 0.05, "rise"))
    assert "set_input_delay 9.05 -clock clk [get_ports d1]" in text and "set_input_delay 9 -clock clk [get_ports d2]" in text


# OpenSTA against the sums that the test takes from the Liberty tables

def require_sta():
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) is not on PATH")


def liberty_cell(cell):
    return read(LIBERTY).child("cell", cell)


def arc_value(cell, output, related, kind, table_kind):
    values = []
    for timing in cell.child("pin", output).children("timing"):
        if timing.attributes["related_pin"] == related and timing.attributes["timing_type"] == kind:
            for table in timing.groups:
                if table.kind == table_kind:
                    load = LOAD if "index_2" in table.complex and table_kind.startswith("cell") else SLEW
                    values.append(table_value(table, SLEW, load))
    assert len(values) == 1
    return values[0]


@pytest.mark.parametrize("late", [1, 2])
def test_sta_adds_the_clock_skew(late, tmp_path):
    require_sta()
    logic, cell = logic_of("hzdff_1"), liberty_cell("hzdff_1")
    table = {clock: arc_value(cell, "Q1", clock, "rising_edge", "cell_rise") for clock in ("CLK1", "CLK2")}
    predicted = predict("hzdff_1", logic, LIBERTY, Case("delay", "clock", late, 0.1, "rise"), tmp_path)

    # Q1 leaves after the later copy; measured from CLK1 that adds the skew only when CLK2 is late
    expected = max(table["CLK1"], 0.1 + table["CLK2"]) if late == 2 else max(table["CLK1"], table["CLK2"] - 0.1)
    assert predicted == pytest.approx(expected, abs=0.0015)


def test_sta_adds_the_data_skew(tmp_path):
    require_sta()
    logic, cell = logic_of("hzdff_1"), liberty_cell("hzdff_1")
    setups = {(pin, clock): arc_value(cell, pin, clock, "setup_rising", "rise_constraint")
              for pin in ("D1", "D2") for clock in ("CLK1", "CLK2")}
    predicted = predict("hzdff_1", logic, LIBERTY, Case("setup", "data", 2, 0.2, "rise"), tmp_path)

    # D2 comes 0.2 ns after D1 and must meet both clock copies
    expected = max(max(setups[("D1", clock)] for clock in ("CLK1", "CLK2")),
                   0.2 + max(setups[("D2", clock)] for clock in ("CLK1", "CLK2")))
    assert predicted == pytest.approx(expected, abs=0.0015)


# ngspice on the schematic

def flat_cell(tmp_path, cell):
    return Cell(cell, flat_netlist(tmp_path, cell), logic_of(cell))


def test_late_copy_delays_the_output(tmp_path):
    require_kit()
    bench = Bench(flat_cell(tmp_path, "hzdff_1"), TT)
    folder = prepare(tmp_path / "worker")
    together = bench.measure_delay(folder, "together", Case("delay", "clock", 2, 0.0, "rise"))
    late = bench.measure_delay(folder, "late", Case("delay", "clock", 2, 0.2, "rise"))
    early = bench.measure_delay(folder, "early", Case("delay", "clock", 1, 0.2, "rise"))
    print(together, late, early)

    # Q1 waits for CLK2; with CLK1 the later copy, the delay from it is no longer than with the copies together
    assert 0.1 < together < 1.0
    assert late - together == pytest.approx(0.2, abs=0.03)
    assert early <= together + 0.005


def test_setup_search_brackets_the_data_skew(tmp_path):
    require_kit()
    bench = Bench(flat_cell(tmp_path, "hzdff_1"), TT)
    folder = prepare(tmp_path / "worker")
    together = bench.measure_setup(folder, "together", Case("setup", "data", 2, 0.0, "rise"))
    late = bench.measure_setup(folder, "late", Case("setup", "data", 2, 0.1, "rise"))
    print(together, late)
    assert 0.0 < together < 0.6
    assert late - together == pytest.approx(0.1, abs=0.03)


def test_missing_netlist_fails(tmp_path, capsys):
    code = main(["hzdff_1", "--extracted", str(tmp_path), "--build", str(tmp_path / "build")])
    assert code == 1
    assert "skew: error" in capsys.readouterr().err
