"""Upset results and the flip rule."""

import csv
import math

import pytest

from colser.benches.upset import FLOOR_FC, ROUNDS, figures, misses, rows, search
from colser.strikes import (COLUMNS, RECT_PS, STATES, TOP_FC, Outcome, StrikesError, read_outcome, read_results,
                            result_row, write_results)
from colser.views.datasheet import charge_text, rect_text, upset_rows

PAIR = (("nq1", "nq2"),)
NETS = ["Q1", "nq1", "nq3"]
CASES = [(net, state) for net in NETS for state in STATES["hzlat_1"]]
CORNERS = ["tt", "ss"]
HELD = {duration: Outcome() for duration in RECT_PS}
RATIO = (TOP_FC / FLOOR_FC) ** (1 / 2 ** ROUNDS)


def stand_in(flips=None, moves=None, rect_flips=None, rect_moves=None):
    """A run function whose cases flip a pair at or above the charges in flips and move only an output at or above
    those in moves, and do the same for the durations in rect_flips and rect_moves."""
    flips, moves, rect_flips, rect_moves = (given or {} for given in (flips, moves, rect_flips, rect_moves))

    def run(strikes, title):
        outcomes = {}
        for strike in strikes:
            case = (strike.net, strike.state)
            if strike.pulse == "dexp":
                flip = strike.size >= flips.get(case, math.inf)
                moved = strike.size >= moves.get(case, math.inf)
            else:
                flip = strike.size in rect_flips.get(case, ())
                moved = strike.size in rect_moves.get(case, ())
            outcomes[strike] = Outcome(PAIR if flip else (), flip or moved)
        return outcomes
    return run


def both_readings(tmp_path, run):
    """The bench's figures, misses and rows and the datasheet's cells for the same searches, at both corners."""
    searches, rects = search(CASES, run)
    reference = {state: {net: 0.0 for net in NETS} for state in STATES["hzlat_1"]}
    push = {case: 1 for case in CASES}
    folder = tmp_path / "upset"
    for corner in CORNERS:
        write_results(folder / f"hzlat_1_{corner}.csv", rows(corner, searches, rects, reference, push))
    with open(folder / "hzlat_1_tt.csv", newline="") as handle:
        written = {(row["node"], row["state"]): row for row in csv.DictReader(handle)}
    table, _ = upset_rows("hzlat_1", folder, CORNERS)
    shown = {net: ([charge_text(charge) for charge in charges], [rect_text(flipped) for flipped in rects_shown])
             for net, charges, rects_shown in table}
    return figures(searches, rects), misses(searches, rects, push), written, shown, searches


# Flip rule

@pytest.mark.parametrize("outcome, flip", [
    (Outcome(), False),
    (Outcome((), True), False),
    (Outcome(PAIR), True),
    (Outcome(PAIR + (("nq3", "nq4"),), True), True),
], ids=["held", "output_only", "pair", "pairs_and_output"])
def test_only_a_pair_flips(outcome, flip):
    assert outcome.flip == flip
    print(f"{outcome.describe()}: flip {outcome.flip}")


@pytest.mark.parametrize("outcome", [
    Outcome(), Outcome((), True), Outcome(PAIR), Outcome(PAIR + (("nq3", "nq4"),), True),
], ids=["held", "output_only", "pair", "pairs_and_output"])
def test_outcome_text_reads_back(outcome):
    assert read_outcome(outcome.describe()) == outcome


@pytest.mark.parametrize("text", ["", "Held", "flipped", "qint", "output output", "output nq1/nq2", "nq1/nq2/nq3",
                                  "nq1/nq2  output", "nq1/nq2 nq1/nq2", "nq1/ output", " nq1/nq2"])
def test_garbled_outcome_text_refused(text):
    assert read_outcome(text) is None


# One rule in the bench and the datasheet

def test_output_only_top_hit(tmp_path):
    found, missed, written, shown, _ = both_readings(tmp_path, stand_in(moves={("Q1", "stored1"): TOP_FC}))
    assert found == {"flips": 0, "rect_flips": 0, "qcrit_min_fc": TOP_FC, "qcrit_bound": 1}
    assert missed == []
    row = written[("Q1", "stored1")]
    assert (row["hit_1000fc"], row["qcrit_bound"], row["qcrit_fc"], row["miss"]) == ("output", "1", "1000.00", "no")
    assert shown["Q1"] == (["> 1000 fC", "> 1000 fC"], ["held", "held"])
    print(f"Q1 moved alone by 1000 fC: {found}, sheet {shown['Q1']}")


def test_output_only_below_the_flip(tmp_path):
    run = stand_in(flips={("nq1", "stored0"): 300.0}, moves={("nq1", "stored0"): 20.0})
    found, _, written, shown, searches = both_readings(tmp_path, run)
    least = searches[("nq1", "stored0")].qcrit
    assert found["flips"] == 1 and 300.0 <= least <= 300.0 * RATIO
    assert written[("nq1", "stored0")]["hit_1000fc"] == "nq1/nq2 output"
    assert shown["nq1"][0] == [f"{least:.2f} fC"] * 2
    print(f"nq1 moves Q1 from 20 fC and flips from 300 fC: qcrit {least:.2f} fC")


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_least_passes_over_output_only_hits(tmp_path, order):
    moved, flipped = ("nq3", "stored0"), ("nq3", "stored1")
    if order == "reverse":
        moved, flipped = flipped, moved
    run = stand_in(flips={moved: 700.0, flipped: 90.0}, moves={moved: 5.0, flipped: 5.0})
    found, _, _, shown, searches = both_readings(tmp_path, run)
    least = searches[flipped].qcrit
    assert 90.0 <= least <= 90.0 * RATIO and searches[moved].qcrit >= 700.0
    assert found["qcrit_min_fc"] == least and shown["nq3"][0] == [f"{least:.2f} fC"] * 2
    print(f"{order}: least {least:.2f} fC in {flipped[1]}")


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_least_beside_an_output_only_top_hit(tmp_path, order):
    moved, flipped = ("nq1", "stored0"), ("nq1", "stored1")
    if order == "reverse":
        moved, flipped = flipped, moved
    found, _, _, shown, searches = both_readings(tmp_path, stand_in(flips={flipped: 250.0}, moves={moved: TOP_FC}))
    least = searches[flipped].qcrit
    assert found["flips"] == 1 and found["qcrit_min_fc"] == least and searches[moved].qcrit is None
    assert shown["nq1"][0] == [f"{least:.2f} fC"] * 2


@pytest.mark.parametrize("duration", RECT_PS)
def test_rectangular_rows_counted_and_printed_alike(tmp_path, duration):
    others = set(RECT_PS) - {duration}
    moves = {("nq3", "stored0"): others, ("Q1", "stored1"): set(RECT_PS), ("nq1", "stored0"): {duration}}
    run = stand_in(rect_flips={("nq3", "stored0"): {duration}}, rect_moves=moves)
    found, missed, written, shown, _ = both_readings(tmp_path, run)
    flipped_nets = [net for net, (_, texts) in shown.items() if texts[0] != "held"]
    assert found["rect_flips"] == 1 and flipped_nets == ["nq3"]
    assert shown["nq3"][1] == [f"flipped by {duration} ps (stored0)"] * 2
    assert shown["Q1"][1] == ["held", "held"] and shown["nq1"][1] == ["held", "held"]
    assert written[("Q1", "stored1")]["rect_50ps"] == "output" and written[("Q1", "stored1")]["miss"] == "no"
    assert missed == [f"miss on nq3 in stored0 pushed up, rect {duration} ps: nq1/nq2 output"]
    print(f"{duration} ps: rect_flips {found['rect_flips']}, nq3 {shown['nq3'][1][0]}, Q1 {shown['Q1'][1][0]}")


# Writing

def test_row_of_an_output_only_hit():
    row = result_row("tt", "stored1", "Q1", 1.2, -1, None, Outcome((), True, (-0.5,)), HELD)
    assert (row["qcrit_bound"], row["qcrit_fc"], row["hit_1000fc"], row["miss"]) == (1, "1000.00", "output", "no")
    assert (row["push"], row["peak_v"], row["level_v"]) == ("down", "-0.5000", "1.2000")


@pytest.mark.parametrize("charge, top, message", [
    (None, Outcome(PAIR), "the critical charge is None, but the 1000 fC hit reads 'nq1/nq2'"),
    (12.5, Outcome((), True), "the critical charge is 12.5, but the 1000 fC hit reads 'output'"),
    (12.5, Outcome((("qint",),)), "the outcome 'qint' cannot be read back"),
], ids=["flip_without_charge", "charge_without_flip", "single_node"])
def test_row_that_cannot_be_read_refused(charge, top, message):
    with pytest.raises(StrikesError, match=message):
        result_row("tt", "stored0", "nq1", 0.0, 1, charge, top, HELD)


# Reading

def lines(*rows):
    """A results file's text, each row given as its cells after corner, state and node."""
    header = ",".join(COLUMNS) + "\n"
    return header + "".join(f"tt,{state},nq1,0.0000,{push},1.2000,{cells}\n" for state, push, cells in rows)


HELD_ROW = "1000.00,1,held,held,held,held,no"


def test_output_only_rows_read(tmp_path):
    path = tmp_path / "hzlat_1_tt.csv"
    path.write_text(lines(("stored0", "up", "1000.00,1,output,output,held,held,no"),
                          ("stored1", "up", "87.50,0,nq1/nq2 output,held,output,nq1/nq2,yes")))
    moved, flipped = read_results(path, "tt", STATES["hzlat_1"])
    assert moved.charge is None and moved.top == Outcome((), True) and not moved.rects[50].flip
    assert flipped.charge == 87.5 and [flipped.rects[duration].flip for duration in RECT_PS] == [False, False, True]


@pytest.mark.parametrize("cells, message", [
    ("412.37,0,output,held,held,held,yes", "qcrit_bound is 0, but the 1000 fC hit reads 'output'"),
    ("1000.00,1,nq1/nq2,held,held,held,yes", "qcrit_bound is 1, but the 1000 fC hit reads 'nq1/nq2'"),
    ("1000.00,1,output,held,held,held,yes", "miss reads 'yes', but the hits give 'no'"),
    ("1000.00,1,held,held,held,output,yes", "miss reads 'yes', but the hits give 'no'"),
    ("1000.00,1,held,nq1/nq2,held,held,no", "miss reads 'no', but the hits give 'yes'"),
    ("1000.00,1,held,held,held,held,", "miss reads '', but the hits give 'no'"),
    ("1000.00,1,held,output nq1/nq2,held,held,yes", "rect_50ps reads 'output nq1/nq2'"),
    ("1000.00,1,Held,held,held,held,no", "hit_1000fc reads 'Held'"),
    ("1000.01,0,nq1/nq2,held,held,held,yes", "outside 0 to 1000 fC"),
    ("inf,1,held,held,held,held,no", "qcrit_fc reads 'inf'"),
])
def test_garbled_row_fails(tmp_path, cells, message):
    path = tmp_path / "hzlat_1_tt.csv"
    path.write_text(lines(("stored0", "up", cells), ("stored1", "up", HELD_ROW)))
    with pytest.raises(StrikesError, match=message):
        read_results(path, "tt", STATES["hzlat_1"])
    print(f"{cells}: refused")


def test_row_of_another_push_read(tmp_path):
    path = tmp_path / "hzlat_1_tt.csv"
    path.write_text(lines(("stored0", "up", HELD_ROW), ("stored0", "down", HELD_ROW), ("stored1", "up", HELD_ROW)))
    assert [result.push for result in read_results(path, "tt", STATES["hzlat_1"])] == ["up", "down", "up"]


def test_binary_results_fail(tmp_path):
    path = tmp_path / "hzlat_1_tt.csv"
    path.write_bytes(bytes(range(128, 256)))
    with pytest.raises(StrikesError, match="not a text file"):
        read_results(path, "tt", STATES["hzlat_1"])
