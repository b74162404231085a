"""Settled-data timing bench."""

import pytest

from colser.benches.settled import (DATA_AT, FLOOR, MARGIN, PULSE_AT, ROUNDS, TOLERANCE, WRITE_SLEW, Bench, Row,
                                    SettledError, agrees, bisect, grid_value, judge, liberty_figures, main,
                                    near, ramp_length, read_rows)
from colser.libread import parse
from colser.logic import read_logic
from colser.spice import Corner
from conftest import ROOT

SS = Corner("ss", "ss", 1.08, 125)
ROWS = ROOT / "benches" / "hzdff_settled.toml"


def bench(settle=5.0):
    logic = read_logic(ROOT / "cells" / "hzdff_1.logic.toml", "hzdff_1")
    return Bench("hzdff_1", ROOT / "cells" / "hzdff_1.cdl", logic, SS, settle)


def pwl_points(deck, node):
    """(time ns, volts) points of the PWL source on NODE."""
    line = next(line for line in deck.splitlines() if line.startswith(f"V{node} "))
    values = line.split("PWL(")[1].rstrip(")").split()
    return [(float(time.rstrip("n")), float(volts)) for time, volts in zip(values[0::2], values[1::2])]


# The PWL sources write times to six significant digits
CLOSE = 1e-5


def half_crossings(points, vdd):
    """Times at which a PWL passes half VDD."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            found.append(t0 + (vdd / 2 - v0) / (v1 - v0) * (t1 - t0))
    return found


# Rows file

def test_committed_rows_cover_both_corners_and_edges():
    cell, settle, rows = read_rows(ROWS)
    assert cell == "hzdff_1" and settle == 5.0
    holds = [row for row in rows if row.figure == "hold"]
    assert {(row.corner, row.edge) for row in holds} == {(c, e) for c in ("tt", "ss") for e in ("rise", "fall")}
    assert {(row.data_slew, row.clock_slew) for row in holds} == {(0.02, 0.02), (0.2, 0.02), (0.2, 0.2)}
    assert Row("delay", "ss", "fall", 0.02, load=0.0005) in rows


@pytest.mark.parametrize("text, message", [
    ("cell = 'hzdff_1'\nsettle_ns = 5.0\n[[hold]]\ncorner = 'ss'\n", "not the keys"),
    ("cell = 'hzdff_1'\nsettle_ns = 5.0\n[[hold]]\ncorner = 'ss'\nedge = 'up'\ndata_slew = 0.02\nclock_slew = 0.02\n",
     "not rise or fall"),
    ("cell = 'hzdff_1'\nsettle_ns = 5.0\n[[delay]]\ncorner = 'ss'\nedge = 'rise'\nclock_slew = 0.0\nload = 0.0005\n",
     "not a positive number"),
    ("cell = 'hzdff_1'\nsettle_ns = 0\n[[delay]]\ncorner = 'ss'\nedge = 'rise'\nclock_slew = 0.02\nload = 0.0005\n",
     "settle_ns"),
    ("cell = 'hzdff_1'\nsettle_ns = 5.0\nsetup = []\n", "unknown keys"),
    ("cell = 'hzdff_1'\nsettle_ns = 5.0\n", "holds no row"),
    ("cell = 'hzdff_1\n", "is not TOML"),
])
def test_a_garbled_rows_file_fails(tmp_path, text, message):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    with pytest.raises(SettledError, match=message):
        read_rows(path)


def test_a_missing_rows_file_fails(tmp_path):
    with pytest.raises(SettledError, match="cannot read"):
        read_rows(tmp_path / "none.toml")
    assert main([str(tmp_path / "none.toml")]) == 1


# Search

@pytest.mark.parametrize("threshold", [-0.3141, 0.0, 0.2718])
def test_bisect_lands_on_the_passing_end(threshold):
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= threshold

    found = bisect(passes, -1.0, 1.0)
    assert threshold <= found <= threshold + 2.0 / 2 ** ROUNDS
    assert len(calls) == ROUNDS + 2


@pytest.mark.parametrize("volts, level, expected", [
    ([0.1079, 0.0], 0, True), ([0.0, 0.1081], 0, False), ([0.9721, 1.08], 1, True), ([1.08, 0.9719], 1, False),
    ([0.5, 0.5], 0, False),
])
def test_outputs_are_judged_at_a_tenth_of_vdd(volts, level, expected):
    assert near(volts, level, 1.08) is expected


def test_no_output_to_judge_fails():
    with pytest.raises(SettledError, match="no output"):
        near([], 0, 1.08)


@pytest.mark.parametrize("passes", [lambda offset: True, lambda offset: False, lambda offset: offset < 0])
def test_bisect_refuses_an_undecided_bracket(passes):
    with pytest.raises(SettledError, match="undecided"):
        bisect(passes, -1.0, 1.0)


# Decks

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slews", [(0.02, 0.02), (0.2, 0.02), (0.02, 0.2)])
def test_hold_trial_keeps_the_old_level_standing_before_the_clock(edge, slews):
    settle = 4.0
    cell = bench(settle)
    row = Row("hold", "ss", edge, slews[1], data_slew=slews[0])
    reach = (ramp_length(slews[0]) + ramp_length(slews[1])) / 2 + MARGIN
    for offset in (-reach, -0.1234, 0.0, 0.0567, reach):
        deck, judged = cell.hold_trial(row, offset)
        data, clock = pwl_points(deck, "d"), pwl_points(deck, "clk")
        assert [t for t, _ in data] == sorted(t for t, _ in data)
        old = SS.vdd * (edge == "fall")

        # D starts at the new level, goes back to the old one, then takes the new one at the offset
        assert data[0][1] == SS.vdd - old and data[-1][1] == SS.vdd - old
        back, move, *rest = half_crossings(data, SS.vdd)
        assert not rest and back == pytest.approx(DATA_AT + ramp_length(WRITE_SLEW) / 2, abs=CLOSE)

        # The clock's first pulse writes the new level; the capturing edge starts SETTLE after D's move ends
        pulse_up, pulse_down, capture = half_crossings(clock, SS.vdd)
        assert pulse_up < back - 0.2 and pulse_down < back
        assert capture - ramp_length(slews[1]) / 2 == pytest.approx(DATA_AT + ramp_length(WRITE_SLEW) + settle, abs=CLOSE)
        assert move - capture == pytest.approx(offset, abs=CLOSE)
        assert judged == pytest.approx(max(move + ramp_length(slews[0]) / 2, capture + ramp_length(slews[1]) / 2) + 1.0, abs=CLOSE)
        assert "0.0005p" in deck


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_run_moves_d_settle_before_the_clock(edge):
    cell = bench(6.0)
    row = Row("delay", "ss", edge, 0.02, load=0.01)
    deck, start, stop = cell.delay_deck(row)
    data, clock = pwl_points(deck, "d"), pwl_points(deck, "clk")
    new = SS.vdd * (edge == "rise")
    assert data[0][1] == SS.vdd - new and data[-1][1] == new
    pulse_up, pulse_down, capture = half_crossings(clock, SS.vdd)
    assert pulse_up == pytest.approx(PULSE_AT + ramp_length(WRITE_SLEW) / 2, abs=CLOSE)
    assert start == pytest.approx(DATA_AT + ramp_length(WRITE_SLEW) + 6.0, abs=CLOSE)
    assert capture == pytest.approx(start + ramp_length(0.02) / 2) and stop > capture + 2.0
    assert "CQ1 q1 0 0.01p" in deck and "CQ2 q2 0 0.01p" in deck


def test_bench_refuses_a_latch():
    logic = read_logic(ROOT / "cells" / "hzlat_1.logic.toml", "hzlat_1")
    with pytest.raises(SettledError, match="not a flip-flop"):
        Bench("hzlat_1", ROOT / "cells" / "hzlat_1.cdl", logic, SS, 5.0)


# Liberty

def library(hold=(0.1, -0.2), delay=(0.5, 0.52), values=None):
    """A Liberty library with hzdff_1's hold and clock-to-Q tables, one figure per clock copy."""

    def table(kind, value, second):
        numbers = values or ", ".join([f"{value:g}"] * 4)
        return (f'{kind} (t) {{ index_1 ("0.02, 0.2"); index_2 ("{second}"); '
                f'values ("{numbers}"); }}')

    pins = []
    for pin in ("D1", "D2"):
        groups = " ".join(f'timing () {{ related_pin : "{clock}"; timing_type : hold_rising; '
                          f'{table("rise_constraint", value, "0.02, 0.2")} {table("fall_constraint", value, "0.02, 0.2")} }}'
                          for clock, value in zip(("CLK1", "CLK2"), hold))
        pins.append(f"pin ({pin}) {{ direction : input; {groups} }}")
    for pin in ("Q1", "Q2"):
        groups = " ".join(f'timing () {{ related_pin : "{clock}"; timing_type : rising_edge; '
                          f'{table("cell_rise", value, "0.0005, 0.1")} {table("cell_fall", value, "0.0005, 0.1")} }}'
                          for clock, value in zip(("CLK1", "CLK2"), delay))
        pins.append(f"pin ({pin}) {{ direction : output; {groups} }}")
    return parse(f"library (l) {{ cell (hzdff_1) {{ {' '.join(pins)} }} }}")


HOLD = Row("hold", "ss", "rise", 0.02, data_slew=0.2)
DELAY = Row("delay", "ss", "fall", 0.02, load=0.0005)


def test_liberty_figures_take_every_copy():
    found = liberty_figures(library(), bench(), HOLD)
    assert sorted(found) == [("D1", "CLK1", 0.1), ("D1", "CLK2", -0.2), ("D2", "CLK1", 0.1), ("D2", "CLK2", -0.2)]
    found = liberty_figures(library(), bench(), DELAY)
    assert sorted(found) == [("Q1", "CLK1", 0.5), ("Q1", "CLK2", 0.52), ("Q2", "CLK1", 0.5), ("Q2", "CLK2", 0.52)]


def test_grid_value_reads_the_right_entry():
    # index_1 is the data slew and index_2 the clock slew, as the Liberty's constraint template has them
    lib = library(values="1, 2, 3, 4")
    assert [value for _, _, value in liberty_figures(lib, bench(), HOLD)] == [3.0] * 4
    assert [value for _, _, value in liberty_figures(lib, bench(), Row("hold", "ss", "rise", 0.2, data_slew=0.02))] == [2.0] * 4


def test_a_point_off_the_grid_or_a_short_table_fails():
    table = library().child("cell", "hzdff_1").child("pin", "D1").children("timing")[0].child("rise_constraint")
    with pytest.raises(SettledError, match="is not a point"):
        grid_value(table, 0.1, 0.02)
    with pytest.raises(SettledError, match="4 values for 2 x 3"):
        grid_value(parse('library (l) { t () { index_1 ("1, 2"); index_2 ("1, 2, 3"); values ("1, 2, 3, 4"); } }')
                   .children("t")[0], 1, 1)


def test_a_missing_cell_or_table_fails():
    with pytest.raises(Exception, match="cell groups"):
        liberty_figures(parse("library (l) { cell (other) { } }"), bench(), HOLD)
    text = 'library (l) { cell (hzdff_1) { pin (D1) { timing () { related_pin : "CLK1"; timing_type : setup_rising; } } } }'
    with pytest.raises(SettledError, match="0 hold_rising timing groups"):
        liberty_figures(parse(text), bench(), HOLD)


# Comparison

@pytest.mark.parametrize("measured, table, expected", [
    (0.100, 0.1049, True), (0.100, 0.1051, False), (0.100, 0.0951, True), (0.100, 0.0949, False),
    (-0.100, -0.1049, True), (-0.100, -0.0949, False), (-0.100, 0.1, False),
    (0.010, 0.0119, True), (0.010, 0.0121, False), (0.010, 0.0081, True), (0.010, 0.0079, False),
])
def test_agrees_just_inside_and_past_each_limit(measured, table, expected):
    assert agrees(measured, table) is expected
    assert TOLERANCE == 0.05 and FLOOR == 0.002


@pytest.mark.parametrize("order", [1, -1])
def test_judge_reports_the_farthest_table_in_either_order(order):
    figures = [("D1", "CLK1", 0.101), ("D1", "CLK2", 0.13)][::order]
    (result,) = judge(HOLD, {"Q1, Q2": 0.1}, figures)
    assert result["table"] == 0.13 and result["tables"] == "D1/CLK2" and not result["passed"]
    (result,) = judge(HOLD, {"Q1, Q2": 0.1}, [("D1", "CLK1", 0.101), ("D1", "CLK2", 0.099)][::order])
    assert result["passed"] and result["table"] == pytest.approx(0.101 if order == 1 else 0.099)


def test_judge_keeps_each_output_to_its_own_tables():
    figures = [("Q1", "CLK1", 0.50), ("Q2", "CLK1", 0.60)]
    results = judge(DELAY, {"Q1": 0.50, "Q2": 0.50}, figures)
    assert [(r["pin"], r["passed"]) for r in results] == [("Q1", True), ("Q2", False)]
    with pytest.raises(SettledError, match="no table for Q2"):
        judge(DELAY, {"Q2": 0.5}, [("Q1", "CLK1", 0.5)])


# Figures of the Liberty files committed in 44bd4de, whose characteriser moved D back to the old
# level about 0.25 ns before the capturing clock edge of a hold trial and moved it 0.5 ns before the
# measured edge of a delay arc, beside what `python -m colser.settled benches/hzdff_settled.toml
# --lib-dir lib` measured on hzdff_1 drawn and extracted from 44bd4de. These are the rows that the
# run found outside 5 % or 2 ps.
SHORT_HISTORY = [
    # (row, Liberty figure per output or for both, ngspice figure), ns
    (Row("hold", "tt", "rise", 0.02, data_slew=0.02), {"Q1, Q2": -0.04375}, {"Q1, Q2": -0.0682}),
    (Row("hold", "tt", "fall", 0.02, data_slew=0.02), {"Q1, Q2": -0.0351562}, {"Q1, Q2": -0.0589}),
    (Row("hold", "ss", "rise", 0.02, data_slew=0.02), {"Q1, Q2": 0.122135}, {"Q1, Q2": -0.0917}),
    (Row("hold", "ss", "rise", 0.02, data_slew=0.2), {"Q1, Q2": 0.169499}, {"Q1, Q2": -0.1702}),
    (Row("hold", "ss", "rise", 0.2, data_slew=0.2), {"Q1, Q2": -0.180257}, {"Q1, Q2": -0.2327}),
    (Row("hold", "ss", "fall", 0.02, data_slew=0.02), {"Q1, Q2": 0.0203125}, {"Q1, Q2": -0.0750}),
    (Row("hold", "ss", "fall", 0.02, data_slew=0.2), {"Q1, Q2": -0.102767}, {"Q1, Q2": -0.1438}),
    (Row("hold", "ss", "fall", 0.2, data_slew=0.2), {"Q1, Q2": -0.0809733}, {"Q1, Q2": -0.1078}),
    (Row("delay", "ss", "fall", 0.02, load=0.0005), {"Q1": 0.589008, "Q2": 0.514253}, {"Q1": 0.5605, "Q2": 0.4836}),
]


@pytest.mark.parametrize("row, liberty, measured", SHORT_HISTORY)
def test_rows_fail_on_the_liberty_of_the_short_history(row, liberty, measured):
    figures = [(pin, clock, value) for pin, value in liberty.items() for clock in ("CLK1", "CLK2")]
    results = judge(row, measured, figures)
    assert len(results) == len(measured) and not any(result["passed"] for result in results)


def test_a_missing_liberty_or_netlist_fails(tmp_path, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    arguments = [str(ROWS), "--limits", str(ROOT / "signoff" / "colser.limits.toml"),
                 "--cells-dir", str(ROOT / "cells"), "--build", str(tmp_path / "build")]
    assert main(arguments + ["--extracted", str(extracted), "--lib-dir", str(ROOT / "lib")]) == 1
    assert "hzdff_1.spice" in capsys.readouterr().err
    (extracted / "hzdff_1.spice").write_text((ROOT / "cells" / "hzdff_1.cdl").read_text())
    assert main(arguments + ["--extracted", str(extracted), "--lib-dir", str(tmp_path)]) == 1
    assert "colser_ss.lib" in capsys.readouterr().err
    (tmp_path / "colser_ss.lib").write_text("library (l) { cell (hzdff_1) { ")
    (tmp_path / "colser_tt.lib").write_text("library (l) { cell (hzdff_1) { } }")
    assert main(arguments + ["--extracted", str(extracted), "--lib-dir", str(tmp_path)]) == 1
    assert "not closed" in capsys.readouterr().err
