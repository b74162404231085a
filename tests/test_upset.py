"""Upset bench."""

import csv
import math
import os
import re
import subprocess
import sys

import numpy
import pytest

from colser.benches import upset
from colser.benches.upset import (FLOOR_FC, FIXTURES, ROUNDS, Strike, UpsetError, as_case, figures, judge, misses,
                                  physical_push, read_limits, read_netlist, read_pairs, rows, search, single_cases,
                                  verdict)
from colser.strikes import RECT_PS, STATES, TOP_FC, Outcome, write_results
from conftest import CASES, ROOT, require_kit

FIXTURE = FIXTURES["hzlat_1"]
PAIRS = [("nq1", "nq2"), ("nq3", "nq4"), ("nq11", "nq22")]
NETS = ["D1", "GATE1", "gn1", "nq1", "nq3", "pa1", "nq11", "Q1"]
CASES_STORED1 = [(net, "stored1") for net in NETS]
VDD = 1.2

# Bisection keeps the critical charge within one step of this ratio above the true threshold
RATIO = (TOP_FC / FLOOR_FC) ** (1 / 2 ** ROUNDS)


def stand_in(thresholds, rect_hits=None, calls=None):
    """A run function whose cases flip at or above a threshold charge and at the given durations.

    A case is keyed (net, state), or (net, state, push) where the push is not 0.
    """
    def run(strikes, title):
        if calls is not None:
            calls.append(len(strikes))
        outcomes = {}
        for strike in strikes:
            push = strike.case.pushes[0]
            case = (strike.net, strike.state) + ((push,) if push else ())
            if strike.pulse == "dexp":
                flip = strike.size >= thresholds.get(case, math.inf)
            else:
                flip = strike.size in (rect_hits or {}).get(case, ())
            outcomes[strike] = Outcome((("nq1", "nq2"),) if flip else (), flip)
        return outcomes
    return run


# Critical charge

def test_flip_exactly_at_the_top_charge():
    searches, rects = search(CASES_STORED1, stand_in({("pa1", "stored1"): TOP_FC}))
    assert searches[("pa1", "stored1")].qcrit == TOP_FC
    assert figures(searches, rects) == {"flips": 1, "rect_flips": 0, "qcrit_min_fc": TOP_FC, "qcrit_bound": 0}
    print("pa1 flips at 1000 fC: counted, qcrit_bound 0")


@pytest.mark.parametrize("threshold", [TOP_FC + 0.01, math.inf])
def test_no_flip_reports_the_bound(threshold):
    searches, rects = search(CASES_STORED1, stand_in({("pa1", "stored1"): threshold}))
    assert searches[("pa1", "stored1")].qcrit is None
    assert figures(searches, rects) == {"flips": 0, "rect_flips": 0, "qcrit_min_fc": TOP_FC, "qcrit_bound": 1}
    print(f"threshold {threshold} fC: no flip, qcrit_bound 1")


@pytest.mark.parametrize("threshold", [1.3, 7.7, 42.0, 333.3, 999.0])
def test_bisection_brackets_the_threshold(threshold):
    calls = []
    searches, _ = search([("nq1", "stored0")], stand_in({("nq1", "stored0"): threshold}, calls=calls))
    found = searches[("nq1", "stored0")]
    assert threshold <= found.qcrit <= threshold * RATIO
    assert found.rounds == ROUNDS and len(calls) == ROUNDS + 2
    print(f"threshold {threshold} fC: qcrit {found.qcrit:.4f} fC after {len(calls)} rounds")


@pytest.mark.parametrize("threshold", [0.2, FLOOR_FC])
def test_flip_at_the_floor(threshold):
    calls = []
    searches, rects = search([("nq3", "stored0")], stand_in({("nq3", "stored0"): threshold}, calls=calls))
    assert searches[("nq3", "stored0")].qcrit == FLOOR_FC
    assert figures(searches, rects)["qcrit_min_fc"] == FLOOR_FC
    assert len(calls) == 2


def test_least_charge_just_above_the_floor():
    searches, _ = search([("nq3", "stored0")], stand_in({("nq3", "stored0"): FLOOR_FC * 1.001}))
    assert FLOOR_FC < searches[("nq3", "stored0")].qcrit <= FLOOR_FC * 1.001 * RATIO


@pytest.mark.parametrize("position", range(len(NETS)))
@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_least_found_wherever_it_stands(position, order):
    thresholds = {case: 100.0 + 50 * index for index, case in enumerate(CASES_STORED1)}
    thresholds[CASES_STORED1[position]] = 12.5
    cases = CASES_STORED1 if order == "forward" else CASES_STORED1[::-1]
    searches, rects = search(cases, stand_in(thresholds))
    found = figures(searches, rects)
    assert found["flips"] == len(NETS)
    assert 12.5 <= found["qcrit_min_fc"] <= 12.5 * RATIO
    least = min(searches, key=lambda case: searches[case].qcrit)
    assert least == CASES_STORED1[position]


def test_unequal_pair_in_both_orders():
    for first, second in [(("nq1", "stored0"), ("nq2", "stored0")), (("nq2", "stored0"), ("nq1", "stored0"))]:
        searches, rects = search([first, second], stand_in({first: 300.0, second: 30.0}))
        least = figures(searches, rects)["qcrit_min_fc"]
        assert 30.0 <= least <= 30.0 * RATIO
        assert searches[first].qcrit > searches[second].qcrit
        print(f"{first[0]} at 300 fC before {second[0]} at 30 fC: least {least:.2f} fC")


def test_no_flip_costs_one_round():
    calls = []
    search(CASES_STORED1, stand_in({}, calls=calls))
    assert calls == [len(CASES_STORED1) * (1 + len(RECT_PS))]


# Rectangular hits

@pytest.mark.parametrize("duration", RECT_PS)
def test_rect_flip_counted_apart(duration):
    searches, rects = search(CASES_STORED1, stand_in({}, {("gn1", "stored1"): {duration}}))
    found = figures(searches, rects)
    assert found["rect_flips"] == 1 and found["flips"] == 0 and found["qcrit_bound"] == 1
    print(f"rect {duration} ps on gn1: one rect flip, no charge flip")


def test_rect_flips_count_cases_not_pulses():
    searches, rects = search(CASES_STORED1, stand_in({}, {("gn1", "stored1"): set(RECT_PS), ("nq11", "stored1"): {50}}))
    assert figures(searches, rects)["rect_flips"] == 2


# Physical strikes

N, P, BOTH, NONE = frozenset("n"), frozenset("p"), frozenset("np"), frozenset()


class Levels:
    """The parts of a setup that single_cases reads."""
    def __init__(self, kinds, push):
        self.fixture, self.nets, self.kinds, self.push = FIXTURE, list(kinds), kinds, push


@pytest.mark.parametrize("kinds, own", [(N, -1), (P, 1), (BOTH, 0), (NONE, 0)])
def test_physical_push(kinds, own):
    assert physical_push(kinds) == own


def test_physical_cases_where_the_level_push_differs():
    kinds = {"na1": N, "pa1": P, "nq1": BOTH, "GATE1": NONE}
    push = {("na1", "stored0"): 1, ("pa1", "stored0"): -1, ("nq1", "stored0"): 1, ("GATE1", "stored0"): 1,
            ("na1", "stored1"): -1, ("pa1", "stored1"): 1, ("nq1", "stored1"): -1, ("GATE1", "stored1"): 1}
    cases = single_cases(Levels(kinds, push))
    print(cases)
    assert cases == [("na1", "stored0", 1), ("na1", "stored0", -1), ("pa1", "stored0", -1), ("pa1", "stored0", 1),
                     ("nq1", "stored0", 1), ("GATE1", "stored0", 1),
                     ("na1", "stored1", -1), ("pa1", "stored1", 1), ("nq1", "stored1", -1), ("GATE1", "stored1", 1)]


PHYSICAL = [("na1", "stored0", 1), ("na1", "stored0", -1), ("pa1", "stored1", -1), ("pa1", "stored1", 1)]
LEVEL_PUSH = {("na1", "stored0"): 1, ("pa1", "stored1"): -1}


@pytest.mark.parametrize("thresholds, flips, pushes", [
    ({("na1", "stored0", -1): 80.0}, 1, {"down"}),
    ({("na1", "stored0", 1): 80.0}, 1, {"up"}),
    ({("na1", "stored0", 1): 80.0, ("na1", "stored0", -1): 500.0, ("pa1", "stored1", 1): 5.0}, 3, {"up", "down"}),
], ids=["own_sense", "level_sense", "both"])
def test_every_case_counted(thresholds, flips, pushes):
    searches, rects = search(PHYSICAL, stand_in(thresholds))
    found = figures(searches, rects)
    table = rows("tt", searches, rects, {"stored0": {"na1": 0.0}, "stored1": {"pa1": VDD}}, LEVEL_PUSH)
    assert found["flips"] == flips and len(table) == len(PHYSICAL)
    assert [(row["node"], row["state"], row["push"]) for row in table] == [
        ("na1", "stored0", "up"), ("na1", "stored0", "down"), ("pa1", "stored1", "down"), ("pa1", "stored1", "up")]
    assert {row["push"] for row in table if row["miss"] == "yes"} == pushes
    print(f"{sorted(thresholds.values())}: {found['flips']} flips, qcrit_min {found['qcrit_min_fc']:.2f} fC")


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_least_of_both_pushes(order):
    cases = PHYSICAL[:2] if order == "forward" else PHYSICAL[1::-1]
    thresholds = {("na1", "stored0", 1): 400.0, ("na1", "stored0", -1): 40.0}
    searches, rects = search(cases, stand_in(thresholds))
    assert 40.0 <= figures(searches, rects)["qcrit_min_fc"] <= 40.0 * RATIO
    assert searches[("na1", "stored0", -1)].qcrit < searches[("na1", "stored0", 1)].qcrit


def test_rect_flip_of_one_push_counted_once():
    searches, rects = search(PHYSICAL, stand_in({}, {("na1", "stored0", -1): {50, 500}}))
    assert figures(searches, rects)["rect_flips"] == 1
    assert misses(searches, rects, LEVEL_PUSH) == [
        "miss on na1 in stored0 pushed down, rect 50 ps: nq1/nq2 output; rect 500 ps: nq1/nq2 output"]


def test_physical_rows_read_by_the_datasheet(tmp_path):
    from colser.views.datasheet import upset_rows

    folder = tmp_path / "upset"
    reference = {"stored0": {"na1": 0.0, "pa1": VDD}, "stored1": {"na1": 0.0, "pa1": VDD}}
    cases = [(net, state, push) for state in FIXTURE.states for net in ("na1", "pa1") for push in (1, -1)]
    for corner, threshold in (("tt", 90.0), ("ss", 60.0)):
        searches, rects = search(cases, stand_in({("pa1", "stored1", 1): threshold}))
        write_results(folder / f"hzlat_1_{corner}.csv", rows(corner, searches, rects, reference, {}))
    table, _ = upset_rows("hzlat_1", folder, ["tt", "ss"])
    charges = {net: found for net, found, _ in table}
    assert charges["na1"] == [None, None]
    assert 90.0 <= charges["pa1"][0] <= 90.0 * RATIO and 60.0 <= charges["pa1"][1] <= 60.0 * RATIO
    print(f"pa1 pushed up in stored1: {charges['pa1']}")


# Fixtures

def test_fixture_states_are_those_of_the_results():
    assert list(FIXTURES) == list(STATES)
    for cell, fixture in FIXTURES.items():
        assert tuple(fixture.states) == STATES[cell]
    assert {state: value for state, (value, _) in FIXTURE.states.items()} == {"stored0": 0, "stored1": 1}
    print(", ".join(f"{cell}: {' '.join(states)}" for cell, states in STATES.items()))


# Flip-flop fixture

FLOP = FIXTURES["hzdff_1"]
FLOP_STATES = {"stored0_clklow": (0, 0), "stored0_clkhigh": (0, 1), "stored1_clklow": (1, 0),
               "stored1_clkhigh": (1, 1)}

# The slave of the schematic takes about 0.4 ns to capture the opposite value at tt
SETTLE = 0.4e-9


def at(points, moment):
    return float(numpy.interp(moment, *zip(*points)))


def edges(points):
    """Start and end of every change of a drive waveform."""
    return [(first[0], second[0]) for first, second in zip(points, points[1:]) if first[1] != second[1]]


def test_flip_flop_ports():
    assert FLOP.bench == "upset_hzdff" and FLOP.outputs == ("Q1", "Q2") and FLOP.storage == ()
    assert FLOP.drives == {"D1": "data", "D2": "data", "CLK1": "clock", "CLK2": "clock"}
    assert set(FLOP.drives) | set(FLOP.outputs) | {"VDD", "VSS"} == set(FLOP.ports)
    assert list(FLOP.states) == list(FLOP_STATES)


@pytest.mark.parametrize("state", FLOP_STATES)
def test_flip_flop_state(state):
    stored, clock = FLOP_STATES[state]
    value, waveforms = FLOP.states[state]
    assert value == stored and set(waveforms) == {"clock", "data"}

    # Check the capture: clock low with D at the value, then one rising edge
    clocking, data = waveforms["clock"], waveforms["data"]
    changes = edges(clocking)
    assert at(clocking, 0.0) == 0 and at(data, 0.0) == stored
    assert at(clocking, changes[0][1]) == 1 and len(changes) == (1 if clock else 2)

    # Check that D moves only after the last clock edge, and that the strike finds both at rest
    moves = edges(data)
    assert len(moves) == 1 and moves[0][0] >= changes[-1][1] + SETTLE
    assert moves[0][1] + SETTLE <= upset.STRIKE
    assert at(clocking, upset.STRIKE) == clock and at(data, upset.STRIKE) == 1 - stored
    print(f"{state}: clock edges {changes}, D moves {moves[0]}, strike {upset.STRIKE * 1e9:g} ns")


def test_flip_flop_limits_are_the_locked_rows():
    assert read_limits(FLOP.bench) == {"flips": 0, "rect_flips": 0}


def test_flip_flop_judges_the_six_pairs_of_its_generator_input(tmp_path):
    nets = read_netlist(flop_schematic(tmp_path), "hzdff_1", FLOP.ports)
    assert read_pairs("hzdff_1", nets) == [("mq1", "mq2"), ("mq3", "mq4"), ("mq11", "mq22"),
                                           ("sq1", "sq2"), ("sq3", "sq4"), ("sq11", "sq22")]


def test_flip_flop_levels_on_the_schematic(corner, tmp_path):
    setup = upset.build_setup("hzdff_1", FLOP, "unit", VDD, corner["SIGNOFF_HEADER"], flop_schematic(tmp_path),
                              corner["SIGNOFF_DIR"], workers=2)
    upset.measure_levels(setup)
    for state, (stored, clock) in FLOP_STATES.items():
        levels = {net: upset.level(volts, VDD) for net, volts in setup.reference[state].items()}

        # Check the slave and outputs on the stored value and the master on the moved D while the clock is low
        master = 1 - stored if clock == 0 else stored
        expected = {"mq1": master, "mq2": master, "mq3": 1 - master, "mq4": 1 - master, "mq11": master,
                    "mq22": master, "sq1": stored, "sq2": stored, "sq3": 1 - stored, "sq4": 1 - stored,
                    "sq11": stored, "sq22": stored, "Q1": stored, "Q2": stored, "CLK1": clock, "CLK2": clock,
                    "D1": 1 - stored, "D2": 1 - stored}
        assert {net: levels[net] for net in expected} == expected, state
        print(f"{state}: master {master}, slave {stored}, clock {clock} at the strike")


# Limits

def test_limits_are_the_locked_rows():
    assert read_limits("upset_hzlat") == {"flips": 0, "rect_flips": 0}


@pytest.mark.parametrize("threshold, flips, expected", [(TOP_FC, 1, "over"), (TOP_FC + 0.01, 0, "within")])
def test_charge_just_past_the_flip_limit(threshold, flips, expected):
    searches, rects = search(CASES_STORED1, stand_in({("nq11", "stored1"): threshold}))
    found = figures(searches, rects)
    assert found["flips"] == flips
    assert verdict(found["flips"], read_limits("upset_hzlat")["flips"]) == expected
    print(f"threshold {threshold} fC: {flips} flips, {expected} the limit")


@pytest.mark.parametrize("hits, expected", [({("Q1", "stored1"): {RECT_PS[-1]}}, "over"), ({}, "within")])
def test_rect_just_past_its_limit(hits, expected):
    searches, rects = search(CASES_STORED1, stand_in({}, hits))
    assert verdict(figures(searches, rects)["rect_flips"], read_limits("upset_hzlat")["rect_flips"]) == expected


def test_limit_row_missing(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n[[spec]]\nname = "other"\nfigure = "upset_hzlat.flips"\nmax = 0\n')
    with pytest.raises(UpsetError, match="rect_flips, and have 0 rows"):
        read_limits("upset_hzlat", path)


# Reading a hit

def held(value=VDD):
    nodes = {net: value for pair in PAIRS for net in pair}
    nodes.update(Q1=value, Q2=value)
    return nodes


@pytest.mark.parametrize("fraction, flipped", [(0.7001, False), (0.6999, True), (0.3001, True), (0.2999, True)])
def test_level_just_past_each_threshold(fraction, flipped):
    after = held() | {"nq3": fraction * VDD}
    pairs, output = judge(held(), after, PAIRS, ["Q1", "Q2"], VDD)
    assert (pairs == (("nq3", "nq4"),)) == flipped and not output


def test_copies_that_disagree_flip():
    pairs, _ = judge(held(0.0), held(0.0) | {"nq22": VDD}, PAIRS, ["Q1", "Q2"], VDD)
    assert pairs == (("nq11", "nq22"),)


def test_output_flip_recorded_apart():
    pairs, output = judge(held(), held() | {"Q2": 0.0}, PAIRS, ["Q1", "Q2"], VDD)
    assert pairs == () and output
    assert Outcome(pairs, output).describe() == "output" and not Outcome(pairs, output).flip


def test_unsettled_state_refused():
    with pytest.raises(UpsetError, match="not one stored value"):
        judge(held() | {"nq2": 0.0}, held(), PAIRS, ["Q1", "Q2"], VDD)


@pytest.mark.parametrize("after, flipped", [(VDD, False), (0.0, True), (0.5 * VDD, True)],
                         ids=["held", "other_level", "no_level"])
def test_single_storage_node(after, flipped):
    pairs, output = judge({"qint": VDD, "Q": VDD}, {"qint": after, "Q": VDD}, [("qint",)], ["Q"], VDD)
    assert (pairs == (("qint",),)) == flipped and not output
    print(f"qint from {VDD} V to {after:.2f} V: {Outcome(pairs, output).describe()}")


def test_single_storage_node_without_a_level_refused():
    with pytest.raises(UpsetError, match=r"qint read 0\.600 V before the hit"):
        judge({"qint": 0.5 * VDD, "Q": VDD}, {"qint": VDD, "Q": VDD}, [("qint",)], ["Q"], VDD)


# Netlist

def schematic(folder, text=None):
    """The CDL of hzlat_1 with its devices turned into kit subcircuit calls."""
    lines = (ROOT / "cells" / "hzlat_1.cdl").read_text().splitlines()
    path = folder / "cells.spice"
    path.write_text(text or "\n".join("X" + line if line.startswith("M") else line for line in lines) + "\n")
    return path


def flop_schematic(folder):
    """The CDL of hzdff_1 with its devices turned into kit subcircuit calls."""
    lines = (ROOT / "cells" / "hzdff_1.cdl").read_text().splitlines()
    path = folder / "hzdff_1.spice"
    path.write_text("\n".join("X" + line if line.startswith("M") else line for line in lines) + "\n")
    return path


def test_extracted_form_read():
    nets = read_netlist(CASES / "upset" / "hzlat_1_extracted.spice", "hzlat_1", FIXTURE.ports)
    assert nets[:6] == ["D1", "D2", "GATE1", "GATE2", "Q1", "Q2"]
    assert len(nets) == 22 and not {"VDD", "VSS"} & set(nets)
    assert read_pairs("hzlat_1", nets) == PAIRS


def test_schematic_and_extracted_nets_agree(tmp_path):
    extracted = read_netlist(CASES / "upset" / "hzlat_1_extracted.spice", "hzlat_1", FIXTURE.ports)
    assert set(read_netlist(schematic(tmp_path), "hzlat_1", FIXTURE.ports)) == set(extracted)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("nq22", "nq23"), "lacks the storage nodes nq22"),
    (lambda text: text.replace(".ENDS", "L1 nq1 nq2 1n\n.ENDS"), "cannot read the line starting 'L1"),
    (lambda text: text.replace("XMPA1 pa1", "XMPA1 Pa1"), "which ngspice would join"),
    (lambda text: text.replace("XMPA1 pa1", "XMPA1 p(a1)"), "which a deck cannot reach"),
    (lambda text: text.replace(".ENDS", ".include other.spice\n.ENDS"), "cannot read the line starting '.include"),
], ids=["missing_pair", "unknown_card", "case_clash", "bad_name", "dot_card"])
def test_netlist_refused(tmp_path, garble, message):
    text = schematic(tmp_path).read_text()
    path = schematic(tmp_path, garble(text))
    with pytest.raises(UpsetError, match=re.escape(message)):
        read_pairs("hzlat_1", read_netlist(path, "hzlat_1", FIXTURE.ports))


# Results

def test_each_corner_keeps_its_file(tmp_path):
    cases = [(net, state) for state in FIXTURE.states for net in NETS]
    reference = {state: {net: 0.0 for net in NETS} for state in FIXTURE.states}
    push = {case: 1 for case in cases}
    for corner in ("tt", "ss"):
        searches, rects = search(cases, stand_in({("nq1", "stored0"): 20.0}, {("pa1", "stored1"): {5000}}))
        write_results(tmp_path / f"hzlat_1_{corner}.csv", rows(corner, searches, rects, reference, push))
    for corner in ("tt", "ss"):
        with open(tmp_path / f"hzlat_1_{corner}.csv") as handle:
            table = list(csv.DictReader(handle))
        assert len(table) == len(cases) and {row["corner"] for row in table} == {corner}
        misses = {(row["node"], row["state"]): row for row in table if row["miss"] == "yes"}
        assert set(misses) == {("nq1", "stored0"), ("pa1", "stored1")}
        assert 20.0 <= float(misses[("nq1", "stored0")]["qcrit_fc"]) <= 20.0 * RATIO
        assert misses[("pa1", "stored1")]["rect_5000ps"] == "nq1/nq2 output"
        assert misses[("pa1", "stored1")]["qcrit_bound"] == "1"


# Simulation

@pytest.fixture
def corner(tmp_path):
    """The settings that signoff gives the command, at tt with the schematic as the netlist."""
    require_kit()
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    run = tmp_path / "run"
    run.mkdir()
    return {"SIGNOFF_CORNER": "unit", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
            "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(schematic(tmp_path)), "vdd": 1.2}


def hits(corner, strikes):
    setup = upset.prepare("hzlat_1", FIXTURE, corner, workers=2)
    upset.measure_levels(setup)
    return setup, upset.spice_outcomes(setup)(strikes, "unit")


def hit(net, state, pulse, size, push=0):
    return Strike(as_case((net, state, push)), pulse, size)


def test_simulated_hit_held(corner):
    setup, outcomes = hits(corner, [hit("nq1", "stored1", "dexp", TOP_FC), hit("GATE1", "stored0", "rect", 50)])
    assert setup.push[("nq1", "stored1")] == -1 and setup.push[("GATE1", "stored0")] == 1
    assert all(not outcome.flip and not outcome.output for outcome in outcomes.values())
    assert outcomes[hit("nq1", "stored1", "dexp", TOP_FC)].peak < 0
    assert setup.transients == 4 and setup.processes == 4
    print(f"nq1 in stored1 at 1000 fC: held, lowest {outcomes[hit('nq1', 'stored1', 'dexp', TOP_FC)].peak:.2f} V")


def test_simulated_physical_strikes(corner):
    strikes = [hit("na1", "stored1", "dexp", TOP_FC, -1), hit("pa1", "stored0", "dexp", TOP_FC, 1)]
    setup, outcomes = hits(corner, strikes)
    extra = [case for case in single_cases(setup) if case[2] != setup.push[case[:2]]]
    print(f"{len(single_cases(setup))} cases, in their own sense: {extra}")
    assert len(extra) == 16 and len(single_cases(setup)) == 2 * len(setup.nets) + 16
    assert {net for net, _, _ in extra} == {"na1", "nb1", "nc1", "nd1", "pa1", "pb1", "pc1", "pd1"}
    assert setup.push[("na1", "stored1")] == 1 and setup.push[("pa1", "stored0")] == -1
    assert outcomes[strikes[0]].peak < -0.3 and outcomes[strikes[1]].peak > VDD + 0.3
    print(f"na1 pulled down to {outcomes[strikes[0]].peak:.2f} V, pa1 pulled up to {outcomes[strikes[1]].peak:.2f} V")


def test_simulated_hit_on_joined_copies_flips(corner):
    netlist = corner["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        text = handle.read()
    with open(netlist, "w") as handle:
        handle.write(text.replace(".ENDS", "Rjoin nq1 nq2 1\n.ENDS"))
    _, outcomes = hits(corner, [hit("nq1", "stored1", "dexp", TOP_FC)])
    outcome = outcomes[hit("nq1", "stored1", "dexp", TOP_FC)]
    assert ("nq1", "nq2") in outcome.pairs and outcome.output
    print(f"nq1 joined to nq2, 1000 fC: {outcome.describe()}")


# Command

def environment(corner):
    kept = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return kept | {name: value for name, value in corner.items() if name.startswith("SIGNOFF_")}


def command(environment, cell="hzlat_1"):
    result = subprocess.run([sys.executable, "-m", "colser.benches.upset"] + ([cell] if cell else []), cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    lines = (result.stdout if result.returncode == 0 else result.stderr).strip().splitlines() or ["no output"]
    print(f"exit {result.returncode}: {lines[-1]}")
    return result


def test_outside_signoff_fails(corner):
    result = command({name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")})
    assert result.returncode != 0
    assert "not set" in result.stderr and "signoff sim" in result.stderr


@pytest.mark.parametrize("cell", [None, "hzinv_1"])
def test_unknown_cell_fails(corner, cell):
    result = command(environment(corner), cell)
    assert result.returncode != 0 and "give one cell" in result.stderr


def test_missing_netlist_fails(corner, tmp_path):
    result = command(environment(corner) | {"SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})
    assert result.returncode != 0
    assert "cannot read the netlist" in result.stderr


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "has no .ends"),
    (lambda text: text.replace("sg13_lv_nmos", "sg13_lv_nmoz", 1), "is a sg13_lv_nmoz, and only nmos and pmos"),
    (lambda text: text.replace("sg13_lv_nmos", "sg13_lv_nmos_x", 1), "ngspice exited with"),
    (lambda text: re.sub(r"^(XMNA1 \S+ \S+ \S+) \S+", r"\1", text, count=1, flags=re.M),
     "XMNA1 has 3 terminals, not drain, gate, source and bulk"),
    (lambda text: text.replace("Q1 Q2 VDD VSS", "Q1 VDD VSS", 1), "has the ports"),
    (lambda text: text.replace("nq11", "nq5"), "lacks the storage nodes nq11"),
    (lambda text: text.replace(".ENDS", "Q9 nq1 nq2 VSS npn\n.ENDS"), "cannot read the line"),
], ids=["truncated", "unknown_model", "undefined_model", "missing_node", "missing_port", "missing_pair",
        "unknown_card"])
def test_garbled_netlist_fails(corner, garble, message):
    netlist = corner["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        text = handle.read()
    garbled = garble(text)
    assert garbled != text
    with open(netlist, "w") as handle:
        handle.write(garbled)
    result = command(environment(corner))
    assert result.returncode != 0
    assert message in result.stderr


def test_binary_netlist_fails(corner):
    with open(corner["SIGNOFF_NETLIST"], "wb") as handle:
        handle.write(bytes(range(256)))
    result = command(environment(corner))
    assert result.returncode != 0
    assert "not a text file" in result.stderr


def test_command_prints_the_figures(corner, monkeypatch, tmp_path, capsys):
    def stand_in_run(setup, progress):
        cases = [(net, state) for state in setup.fixture.states for net in setup.nets]
        setup.reference = {state: {net: 0.0 for net in setup.nets} for state in setup.fixture.states}
        setup.push = {case: 1 for case in cases}
        return search(cases, stand_in({("pa1", "stored0"): 250.0}, {("pb1", "stored0"): {5000}}), progress)

    for name, value in environment(corner).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(upset, "upset", stand_in_run)
    monkeypatch.setattr(upset, "RESULTS", tmp_path / "upset")
    assert upset.main(["hzlat_1"]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures_printed = dict(line.split(" = ") for line in printed if "=" in line)
    assert set(figures_printed) == {"flips", "rect_flips", "qcrit_min_fc", "qcrit_bound"}
    assert figures_printed["flips"] == "1" and figures_printed["rect_flips"] == "1"
    assert 250.0 <= float(figures_printed["qcrit_min_fc"]) <= 250.0 * RATIO and figures_printed["qcrit_bound"] == "0"
    assert sum("miss on" in line for line in printed) == 2
    assert (tmp_path / "upset" / "hzlat_1_unit.csv").is_file()
    print("\n".join(printed))


def test_pool_follows_the_cores_the_process_may_use(corner):
    setup = upset.prepare("hzlat_1", FIXTURE, corner)
    assert setup.workers == len(os.sched_getaffinity(0)) == upset.cores()
    assert upset.prepare("hzlat_1", FIXTURE, corner, workers=2).workers == 2
    print(f"{setup.workers} workers by default")
