"""Two-node upset study."""

import hashlib
import math
import re

import pytest

from colser import spice
from colser.benches import upset, upset2
from colser.layout.draw import write_gds
from colser.layout.generate import layout
from colser.layout.report import ReportError, measure_rows
from colser.spec import HEADER, SPEC, SpacedRow, SpecError, spaced_rows, spaced_table
from colser.benches.upset import FLOOR_FC, ROUNDS, Case, UpsetError, read_cell, search
from colser.strikes import TOP_FC, Outcome
from colser.benches.upset2 import (case_key, check_pending, compare_pending, drawn_distances, driven, least, main, near_cases,
                           nearest, pair_cases, read_pending, read_study, spaced, study_rows, table_misses, write_study)
from conftest import CASES, ROOT, bisect_beside_sweep, check_bisection_against_sweep, require_kit, run_sweep

CELL = "hzlat_1"
FIXTURE = upset.FIXTURES[CELL]
SCHEMATIC = ROOT / "cells" / "hzlat_1.cdl"
SMALL = CASES / "upset2"
RATIO = (TOP_FC / FLOOR_FC) ** (1 / 2 ** ROUNDS)
N, P, NONE = frozenset("n"), frozenset("p"), frozenset()
FAR = "struck only in the full study"


@pytest.fixture(autouse=True)
def results(tmp_path, monkeypatch):
    """Run folders and results of the command under the test's own folder."""
    monkeypatch.setattr(upset2, "RESULTS", tmp_path / "upset2")


def stand_in(thresholds):
    """A run function whose pairs flip at or above a threshold charge, keyed by the set of nets and the state."""
    def run(strikes, title):
        outcomes = {}
        for strike in strikes:
            flip = strike.size >= thresholds.get((frozenset(strike.case.nets), strike.state), math.inf)
            outcomes[strike] = Outcome((("nq1", "nq2"),) if flip else (), flip)
        return outcomes
    return run


def study_of(cases, thresholds, kinds):
    searches, rects = search(cases, stand_in(thresholds), durations=())
    assert rects == {}
    return study_rows("tt", searches, kinds)


KINDS = {"gn1": frozenset("np"), "gn2": frozenset("np"), "pa1": P, "nb1": N, "GATE1": NONE}
GN = Case("stored0", ("gn1", "gn2"), (-1, -1))
PA = Case("stored0", ("pa1", "GATE1"), (1, 1))


# Pushes and cases

@pytest.mark.parametrize("kinds, toward, push, shown", [
    (N, 1, -1, "N"), (N, -1, -1, "N"),
    (P, -1, 1, "P"), (P, 1, 1, "P"),
    (frozenset("np"), -1, -1, "N"), (frozenset("np"), 1, 1, "P"),
    (NONE, -1, -1, "none"), (NONE, 1, 1, "none"),
])
def test_push_and_driven_diffusion(kinds, toward, push, shown):
    assert upset2.strike_push(kinds, toward) == push
    assert upset2.KIND_NAMES[driven(kinds, push)] == shown
    print(f"{sorted(kinds)} toward {toward:+d}: pushed {push:+d}, drives {shown}")


class Levels:
    """The parts of a setup that pair_cases reads."""
    def __init__(self, nets, kinds, push):
        self.fixture, self.nets, self.kinds, self.push = FIXTURE, nets, kinds, push


def test_every_unordered_pair_in_every_state():
    nets = ["GATE1", "gn1", "pa1", "nb1"]
    push = {(net, state): 1 if state == "stored0" else -1 for net in nets for state in FIXTURE.states}
    cases = pair_cases(Levels(nets, KINDS, push))
    assert len(cases) == 6 * len(FIXTURE.states) and len(set(cases)) == len(cases)
    by_nets = {(case.nets, case.state): case.pushes for case in cases}
    assert by_nets[(("pa1", "nb1"), "stored0")] == (1, -1)
    assert by_nets[(("pa1", "nb1"), "stored1")] == (1, -1)
    assert by_nets[(("GATE1", "gn1"), "stored1")] == (-1, -1)
    assert by_nets[(("GATE1", "gn1"), "stored0")] == (1, 1)
    print(f"{len(cases)} cases, pa1 always up, nb1 always down")


# Least charge

def test_pair_flips_exactly_at_the_top_charge():
    table = study_of([GN], {(frozenset(GN.nets), "stored0"): TOP_FC}, KINDS)
    assert table[0] == {
        "corner": "tt", "state": "stored0", "net_a": "gn1", "diffusion_a": "N", "push_a": "down",
        "net_b": "gn2", "diffusion_b": "N", "push_b": "down", "qcrit_fc": "1000.00", "qcrit_bound": "0",
        "hit_1000fc": "nq1/nq2 output", "flip": "yes"}
    print("gn1 with gn2 flips at 1000 fC: qcrit 1000.00, bound 0")


@pytest.mark.parametrize("threshold", [TOP_FC + 0.01, math.inf])
def test_pair_held_below_the_top_charge(threshold):
    table = study_of([GN], {(frozenset(GN.nets), "stored0"): threshold}, KINDS)
    assert (table[0]["qcrit_fc"], table[0]["qcrit_bound"], table[0]["hit_1000fc"], table[0]["flip"]) == \
        ("1000.00", "1", "held", "no")


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_unequal_least_charges_in_both_orders(order):
    cases = [GN, PA] if order == "forward" else [PA, GN]
    thresholds = {(frozenset(GN.nets), "stored0"): 300.0, (frozenset(PA.nets), "stored0"): 30.0}
    table = study_of(cases, thresholds, KINDS)
    charges = {row["net_a"]: float(row["qcrit_fc"]) for row in table}
    assert 300.0 <= charges["gn1"] <= 300.0 * RATIO and 30.0 <= charges["pa1"] <= 30.0 * RATIO
    found = least([spaced(CELL, row) for row in table])
    assert found.first == "pa1" and (found.first_kinds, found.second_kinds) == (P, NONE)
    print(f"{order}: least {found.charge_fc:.2f} fC on {found.label()}")


@pytest.mark.parametrize("charges", [(12.5, 40.0), (40.0, 12.5), (12.5, 12.5)])
def test_least_of_the_flips(charges):
    flips = [SpacedRow(CELL, "nq3", N, "nq4", N, "stored0", charges[0]),
             SpacedRow(CELL, "gn1", N, "gn2", N, "stored1", charges[1])]
    assert least(flips) is flips[charges.index(min(charges))]
    assert least([]) is None


# Near combinations

NEAR_KINDS = {"nq3": frozenset("np"), "nq4": frozenset("np"), "na1": N, "pa1": P, "GATE1": NONE}
NEAR_LIMIT = 2.0


def sides(first, first_kinds, second, second_kinds):
    return frozenset(((first, first_kinds), (second, second_kinds)))


@pytest.mark.parametrize("distance, struck", [(1.9999, True), (2.0 - 5e-10, False), (2.0, False), (2.0001, False)],
                         ids=["just_under", "rounding", "at", "beyond"])
def test_near_filter_at_the_distance(distance, struck):
    case = Case("stored0", ("pa1", "na1"), (1, -1))
    near, left = near_cases([case], NEAR_KINDS, {sides("na1", N, "pa1", P): distance}, NEAR_LIMIT)
    print(f"{distance} um: struck {near}, left {left}")
    assert (near == [case]) == struck and (left == {case: distance}) == (not struck)


def test_net_without_diffusion_is_always_struck():
    case = Case("stored1", ("GATE1", "pa1"), (-1, 1))
    near, left = near_cases([case], NEAR_KINDS, {sides("GATE1", NONE, "pa1", P): None}, 0.0)
    assert near == [case] and left == {}


def test_driven_diffusion_follows_the_push():
    down, up = Case("stored0", ("nq3", "nq4"), (-1, -1)), Case("stored1", ("nq3", "nq4"), (1, 1))
    distances = {sides("nq3", N, "nq4", N): 1.2, sides("nq3", P, "nq4", P): 2.6}
    near, left = near_cases([down, up], NEAR_KINDS, distances, NEAR_LIMIT)
    assert near == [down] and left == {up: 2.6}
    assert case_key(up, NEAR_KINDS) == SpacedRow(CELL, "nq4", P, "nq3", P, "stored1").key()


def test_case_without_a_drawn_distance_fails():
    with pytest.raises(UpsetError, match="has no drawn distance"):
        near_cases([Case("stored0", ("nq3", "na1"), (-1, -1))], NEAR_KINDS, {}, NEAR_LIMIT)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_nearest_case_left_out_in_both_orders(order):
    far, close = Case("stored0", ("pa1", "na1"), (1, -1)), Case("stored1", ("nq3", "nq4"), (1, 1))
    left = {far: 3.2, close: 2.4} if order == "forward" else {close: 2.4, far: 3.2}
    assert nearest(left) == (close, 2.4)
    assert nearest({}) is None


@pytest.fixture(scope="module")
def hzinv_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("hzinv") / "hzinv_1.gds"
    write_gds(layout("hzinv_1", ROOT / "cells")["drawing"], path)
    return path


def test_drawn_distances_on_a_layout(hzinv_gds):
    cdl = ROOT / "cells" / "hzinv_1.cdl"
    nets, kinds = read_cell(cdl, "hzinv_1", ("A1", "A2", "Y1", "Y2", "VDD", "VSS"))
    drawn = drawn_distances("hzinv_1", nets, kinds, hzinv_gds, cdl)
    outputs = drawn[sides("Y1", N, "Y2", N)]
    print(f"{len(drawn)} combinations, Y1 (N) with Y2 (N) {outputs} um")
    assert outputs == measure_rows("hzinv_1", hzinv_gds, cdl, [SpacedRow("hzinv_1", "Y2", N, "Y1", N, "any")])[0]
    assert drawn[sides("A1", NONE, "Y1", N)] is None and drawn[sides("A1", NONE, "A2", NONE)] is None
    assert min(drawn[sides("Y1", N, "Y2", P)], drawn[sides("Y1", P, "Y2", N)]) > 0

    # Strike the outputs just under the drawn distance, and leave them out at it
    case = Case("stored0", ("Y1", "Y2"), (-1, -1))
    assert near_cases([case], kinds, drawn, outputs + 0.0001) == ([case], {})
    assert near_cases([case], kinds, drawn, outputs) == ([], {case: outputs})


# Diffusions

def small(tmp_path, old=None, new=None):
    text = (SMALL / "kinds.spice").read_text()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "kinds.spice"
    path.write_text(text)
    return path


def test_diffusion_kinds_read():
    nets, kinds = read_cell(SMALL / "kinds.spice", "kinds", ("A", "Y", "VDD", "VSS"))
    assert nets == ["A", "Y", "mid", "low", "out"]
    assert kinds == {"A": NONE, "Y": frozenset("np"), "mid": P, "low": N, "out": NONE}
    print({net: "/".join(sorted(found)).upper() or "none" for net, found in kinds.items()})


def test_source_and_drain_only(tmp_path):
    path = small(tmp_path, "XN2 low A VSS VSS", "XN2 VSS low A VSS")
    _, kinds = read_cell(path, "kinds", ("A", "Y", "VDD", "VSS"))
    assert kinds["low"] == N and kinds["A"] == N


@pytest.mark.parametrize("old, new, message", [
    ("sg13_lv_nmos w=0.55u l=0.13u ng=1\nXN2", "sg13_lv_nfet w=0.55u l=0.13u ng=1\nXN2",
     "XN1 is a sg13_lv_nfet, and only nmos and pmos devices are read"),
    ("MP1 mid A VDD VDD sg13_lv_pmos", "MP1 mid A VDD VDD sg13_lv_pmos_nmos", "MP1 is a sg13_lv_pmos_nmos"),
    ("R1 Y out 10", "XR1 Y out rppd w=0.5u l=1u", "XR1 is a rppd"),
    ("R1 Y out 10", "D1 low VSS dantenna", "D1 is a diode"),
    ("XN2 low A VSS VSS", "XN2 low A VSS", "XN2 has 3 terminals"),
    ("XN2 low A VSS VSS sg13_lv_nmos", "XN2 low A VSS VSS", "XN2 is a VSS, and only nmos and pmos"),
    ("MP1 mid A VDD VDD", "MP1 mid A VDD", "MP1 needs drain, gate, source, bulk and a model"),
    (".ends", "", "has no .ends"),
], ids=["other_model", "both_kinds", "resistor_call", "diode", "three_terminals", "no_model", "short_m_card",
                                                                     "truncated"])
def test_garbled_netlist_refused(tmp_path, old, new, message):
    with pytest.raises(UpsetError, match=re.escape(message)) as caught:
        read_cell(small(tmp_path, old, new), "kinds", ("A", "Y", "VDD", "VSS"))
    print(caught.value)


def test_schematic_kinds():
    _, kinds = read_cell(SCHEMATIC, CELL, FIXTURE.ports)
    assert [net for net, found in kinds.items() if found == N] == ["na1", "nb1", "nc1", "nd1"]
    assert [net for net, found in kinds.items() if found == P] == ["pa1", "pb1", "pc1", "pd1"]
    assert [net for net, found in kinds.items() if not found] == ["GATE1", "GATE2"]


def test_simulation_copy_turns_m_cards_into_x_cards(tmp_path):
    copy = upset2.simulation_netlist(SCHEMATIC.read_text(), tmp_path / "hzlat_1.spice")
    cards = [line.split()[0] for line in copy.read_text().splitlines() if line[:1] in "MmXx"]
    assert len(cards) == 32 and all(card.startswith("XM") for card in cards)
    assert read_cell(copy, CELL, FIXTURE.ports) == read_cell(SCHEMATIC, CELL, FIXTURE.ports)


# Command on refused inputs

def command(tmp_path, netlist, *extra):
    code = main([CELL, "--netlist", str(netlist), "--out", str(tmp_path / "study.csv")] + list(extra))
    assert not (tmp_path / "study.csv").exists()
    return code


def test_missing_netlist_fails(tmp_path, capsys):
    assert command(tmp_path, tmp_path / "absent.cdl") == 1
    assert "cannot read the netlist" in capsys.readouterr().err


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "has no .ends"),
    (lambda text: text.replace("sg13_lv_nmos", "sg13_lv_nfet", 1), "only nmos and pmos devices are read"),
    (lambda text: text.replace("MNA1 nq3 nq1 na1 VSS", "MNA1 nq3 nq1 na1", 1), "MNA1 needs drain, gate, source, bulk and a model"),
    (lambda text: text.replace("nq22", "nq23"), "lacks the storage nodes nq22"),
], ids=["truncated", "other_model", "short_card", "missing_pair"])
def test_garbled_netlist_fails(tmp_path, capsys, garble, message):
    path = tmp_path / "hzlat_1.cdl"
    path.write_text(garble(SCHEMATIC.read_text()))
    assert command(tmp_path, path) == 1
    error = capsys.readouterr().err
    assert message in error
    print(error.strip())


def test_binary_netlist_fails(tmp_path, capsys):
    path = tmp_path / "hzlat_1.cdl"
    path.write_bytes(bytes(range(256)))
    assert command(tmp_path, path) == 1
    assert "not a text file" in capsys.readouterr().err


def test_pending_needs_a_layout(tmp_path, capsys):
    assert command(tmp_path, SCHEMATIC, "--pending", str(SMALL / "pending")) == 1
    assert "needs --gds" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        main(["hzinv_1", "--out", str(tmp_path / "study.csv")])
    assert caught.value.code != 0 and "invalid choice" in capsys.readouterr().err


# Command with a stand-in study

def stand_in_study(thresholds):
    def study(setup, progress, choose=None):
        setup.push = {(net, state): 1 for net in setup.nets for state in FIXTURE.states}
        cases, left = pair_cases(setup), {}
        if choose is not None:
            cases, left = choose(cases)
        progress(f"{len(cases)} cases, {len(left)} left out")
        searches, _ = search(cases, stand_in(thresholds), progress, durations=())
        return searches, left
    return study


PAIRS = {(frozenset(("gn1", "gn2")), "stored0"): 46.0, (frozenset(("nq3", "nq4")), "stored1"): 30.0}


@pytest.fixture
def stand_in_command(tmp_path, monkeypatch):
    require_kit()
    monkeypatch.setattr(upset2, "study", stand_in_study(PAIRS))
    return tmp_path / "study.csv"


def test_command_writes_and_prints_the_flips(stand_in_command, capsys):
    assert main([CELL, "--out", str(stand_in_command)]) == 0
    printed = capsys.readouterr()
    print(printed.out)
    study = read_study(stand_in_command, CELL)
    assert study.netlist == "cells/hzlat_1.cdl" and study.sha256 == hashlib.sha256(SCHEMATIC.read_bytes()).hexdigest()
    assert study.command == f"python -m colser.upset2 hzlat_1 --netlist cells/hzlat_1.cdl --out {stand_in_command}"
    assert len(study.rows) == 462 and [row.label() for row in study.flips] == [
        "gn1 (P) with gn2 (P) in stored0", "nq3 (P) with nq4 (P) in stored1"]
    lines = printed.out.splitlines()
    assert sum("flip of" in line for line in lines) == 2
    assert re.search(r"462 cases, 2 flip, least 30\.\d\d fC on nq3 \(P\) with nq4 \(P\) in stored1", printed.out)
    assert re.search(r"0 transient runs in 0 ngspice processes, [\d.]+ s wall", printed.out)
    assert "462 cases" in printed.err


@pytest.mark.parametrize("listed, code", [(True, 0), (False, 1)])
def test_command_holds_the_flips_against_the_pending_list(stand_in_command, monkeypatch, capsys, tmp_path, listed,
                                                         code):
    monkeypatch.setattr(upset2, "measure_rows", lambda cell, gds, cdl, rows: [0.68] * len(rows))
    charges = {}
    assert main([CELL, "--out", str(stand_in_command)]) == 0
    for row in read_study(stand_in_command, CELL).flips:
        charges[row.first] = row.charge_fc
    pending = tmp_path / "pending"
    rows = [f"upset2:hzlat_1:gn1-P/gn2-P:stored0  least charge {charges['gn1']:.2f} fC on the extracted cell, "
            "drawn 0.680 um apart"]
    if listed:
        rows.append(f"upset2:hzlat_1:nq4-P/nq3-P:stored1  least charge {charges['nq3']:.2f} fC on the extracted "
                    "cell, drawn 0.680 um apart")
    pending.write_text("\n".join(rows) + "\n")
    capsys.readouterr()
    arguments = [CELL, "--out", str(stand_in_command), "--gds", "layout.gds", "--pending", str(pending),
                 "--spec", str(SMALL / "spec_study.md")]
    assert main(arguments) == code
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert printed.out.count("pending, still open") == (2 if listed else 1)
    assert ("upset2:hzlat_1:nq3-P/nq4-P:stored1 flips and is neither" in printed.err) != listed


def far_rows(near_pair):
    """Stand-in drawn distances: 1.5 um for one pair of nets, 2.0 um for every other pair with diffusion."""
    def drawn(cell, nets, kinds, gds, cdl):
        distances = {}
        for row in upset2.drawn_rows(cell, nets, kinds):
            if not row.first_kinds or not row.second_kinds:
                distances[row.key()[1]] = None
            else:
                distances[row.key()[1]] = 1.5 if set(row.nets()) == near_pair else 2.0
        return distances
    return drawn


@pytest.mark.parametrize("far_reason, code", [
    (f"drawn 2.000 um apart, {FAR}", 0),
    (f"drawn 2.100 um apart, {FAR}", 1),
    ("drawn 2.000 um apart", 1),
], ids=["listed", "moved", "no_mark"])
def test_near_command_leaves_far_rows_unconfirmed(stand_in_command, monkeypatch, capsys, tmp_path, far_reason, code):
    monkeypatch.setattr(upset2, "drawn_distances", far_rows({"gn1", "gn2"}))
    assert main([CELL, "--out", str(stand_in_command), "--near", "--gds", "layout.gds"]) == 0
    study = read_study(stand_in_command, CELL)
    assert study.command.endswith("--near --out " + str(stand_in_command))
    gn = {row.state: row.charge_fc for row in study.flips}
    assert len(study.rows) == 84 and list(gn) == ["stored0"]
    printed = capsys.readouterr().out
    assert "struck 84 of 462 cases, 378 drawn at or beyond 2.000 um left out, the nearest 2.000 um" in printed

    # List the near flip and a far one, which the run leaves out
    pending = tmp_path / "pending"
    pending.write_text(f"upset2:hzlat_1:gn1-P/gn2-P:stored0  least charge {gn['stored0']:.2f} fC on the extracted "
                       "cell, drawn 1.500 um apart\n"
                       "upset2:hzlat_1:nq3-P/nq4-P:stored1  least charge 99.99 fC on the extracted cell, "
                       f"{far_reason}\n")
    arguments = [CELL, "--out", str(stand_in_command), "--near", "--gds", "layout.gds", "--pending", str(pending),
                 "--spec", str(SMALL / "spec_study.md")]
    assert main(arguments) == code
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert printed.out.count("pending, still open") == 1
    unstruck = "pending, not struck: upset2:hzlat_1:nq3-P/nq4-P:stored1 is drawn 2.000 um apart, at or beyond " \
               "2.000 um, so this run neither confirms nor refutes it"
    assert (unstruck in printed.out) == (code == 0)
    assert ("1 pending flips still open, 1 pending rows not struck in this run, 0 rows wrong" in printed.out) == \
        (code == 0)
    assert ("upset2:hzlat_1:nq3-P/nq4-P:stored1 is pending as" in printed.err) == (code == 1)


def test_near_needs_a_layout(tmp_path, capsys):
    assert command(tmp_path, SCHEMATIC, "--near") == 1
    assert "--near measures the drawn distances, so it needs --gds" in capsys.readouterr().err


@pytest.mark.parametrize("write, message", [
    (None, "cannot read"),
    (lambda path: path.write_bytes(b"this is not a stream file"), "cannot read"),
    (lambda path: path.write_bytes(b""), "cannot read"),
    (lambda path: write_gds(layout("hzinv_1", ROOT / "cells")["drawing"], path), "has no cell hzlat_1"),
], ids=["missing", "garbled", "empty", "other_cell"])
def test_near_run_on_a_bad_layout_fails(stand_in_command, tmp_path, capsys, write, message):
    gds = tmp_path / "layout.gds"
    if write is not None:
        write(gds)
    assert main([CELL, "--out", str(stand_in_command), "--near", "--gds", str(gds)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert message in error and not stand_in_command.exists()


# Study file

def test_study_read():
    study = read_study(SMALL / "study.csv", CELL)
    assert study.netlist == "cells/hzlat_1.cdl" and study.command.endswith("--netlist cells/hzlat_1.cdl")
    assert len(study.rows) == 6
    assert [(row.first, row.second, row.state, row.charge_fc) for row in study.flips] == [
        ("gn1", "gn2", "stored0", 46.14), ("nq3", "nq4", "stored0", 27.63), ("nq22", "pa1", "stored1", 15.68),
        ("GATE1", "nq1", "stored1", 1000.0)]
    assert study.flips[2].key() == SpacedRow(CELL, "pa1", P, "nq22", N, "stored1").key()


def test_study_written_and_read_again(tmp_path):
    table = study_of([GN, PA], {(frozenset(PA.nets), "stored0"): 123.0}, KINDS)
    path = tmp_path / "study.csv"
    write_study(path, table, "python -m colser.upset2 hzlat_1 --netlist x.cdl", "x.cdl", "ab" * 32)
    study = read_study(path, CELL)
    assert study.rows == table and [row.first for row in study.flips] == ["pa1"]
    assert path.read_text().splitlines()[0] == f"# python -m colser.upset2 hzlat_1 --netlist x.cdl on x.cdl with " \
                                               f"sha256 {'ab' * 32}"


def garbled_study(tmp_path, old, new):
    text = (SMALL / "study.csv").read_text()
    assert old in text, old
    path = tmp_path / "study.csv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("# python", "python", "the first line does not name"),
    ("with sha256 0f2c", "with sha256 0g2c", "the first line does not name"),
    (",flip\n", ",flipped\n", "the columns"),
    ("46.14,0", "lots,0", "qcrit_fc reads 'lots'"),
    ("46.14,0", "nan,0", "qcrit_fc reads 'nan'"),
    ("46.14,0", "0.00,0", "qcrit_fc reads '0.00'"),
    ("46.14,0", "1000.01,0", "qcrit_fc reads '1000.01'"),
    ("27.63,0", "27.63,1", "do not agree with the 1000 fC hit"),
    ("tt,stored0,D1,N,down,D2,N,down,1000.00,1,held,no", "tt,stored0,D1,N,down,D2,N,down,999.00,1,held,no",
     "do not agree"),
    ("15.68,0,nq1/nq2 nq3/nq4 nq11/nq22 output,yes", "15.68,0,nq1/nq2 nq3/nq4 nq11/nq22 output,no", "do not agree"),
    ("output,no", "outputs,no", "hit_1000fc reads 'outputs'"),
    ("tt,stored1,nq22", "tt,stored2,nq22", "the state 'stored2'"),
    ("tt,stored1,nq22,N,down", "tt,stored1,nq22,P,down", "does not drive its P diffusion"),
    ("tt,stored1,nq22,N,down", "tt,stored1,nq22,N,sideways", "the push 'sideways'"),
    ("tt,stored1,nq22,N,down", "tt,stored1,nq22,NP,down", "the diffusion 'NP'"),
    ("tt,stored1,nq22,N,down,pa1", "tt,stored1,pa1,N,down,pa1", "two different nets"),
    ("tt,stored0,nq3,N,down,nq4,N,down,27.63", "tt,stored0,gn2,N,down,gn1,N,down,27.63", "listed twice"),
    (",yes\ntt,stored1,GATE1", ",yes,extra\ntt,stored1,GATE1", "does not have the 12 fields"),
    (",yes\ntt,stored1,GATE1", "\ntt,stored1,GATE1", "does not have the 12 fields"),
], ids=["no_comment", "bad_hash", "columns", "charge_text", "charge_nan", "charge_zero", "charge_over", "bound",
        "bound_charge", "flip", "outcome", "state", "kind_against_push", "push", "kind", "same_net", "twice", "long",
        "short"])
def test_garbled_study_fails(tmp_path, old, new, message):
    with pytest.raises(UpsetError, match=re.escape(message)) as caught:
        read_study(garbled_study(tmp_path, old, new), CELL)
    print(caught.value)


def test_study_without_rows_fails(tmp_path):
    path = tmp_path / "study.csv"
    path.write_text("\n".join((SMALL / "study.csv").read_text().splitlines()[:2]) + "\n")
    with pytest.raises(UpsetError, match="holds no case"):
        read_study(path, CELL)


def test_missing_study_fails(tmp_path):
    with pytest.raises(UpsetError, match="cannot read the study"):
        read_study(tmp_path / "absent.csv", CELL)


# Specification table

def table(tmp_path, old=None, new=None):
    text = (SMALL / "spec_study.md").read_text()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "spec.md"
    path.write_text(text)
    return spaced_rows(CELL, path)


def test_table_holds_every_flip(tmp_path):
    assert table_misses(read_study(SMALL / "study.csv", CELL).flips, table(tmp_path)) == []


STALE = "the table gives {} a least charge of {}, and the study does not flip it"
UNCHARGED = "the table gives {} no least charge, and the study does not flip it"
FIRST_ROW = "| hzlat_1 | gn1 | N | gn2 | N | stored0 | 46.14 fC | Both complement clocks low open both input pass gates |\n"


@pytest.mark.parametrize("old, new, messages", [
    ("| hzlat_1 | nq4 | N | nq3 | N | stored0 | 27.63 fC | First HZ inverter pair |\n", "",
     ["nq3 (N) with nq4 (N) in stored0 flips at 27.63 fC and has no row in the table"]),
    ("| pa1 | P | nq22 | N | stored1 |", "| pa1 | P | nq22 | N | stored0 |",
     ["nq22 (N) with pa1 (P) in stored1 flips at 15.68 fC and has no row in the table",
      STALE.format("pa1 (P) with nq22 (N) in stored0", "15.68 fC")]),
    ("| gn1 | N | gn2 | N |", "| gn1 | N | gn2 | N, P |",
     ["gn1 (N) with gn2 (N) in stored0 flips at 46.14 fC and has no row in the table",
      STALE.format("gn1 (N) with gn2 (N/P) in stored0", "46.14 fC")]),
    ("46.14 fC | Both", "46.15 fC | Both",
     ["gn1 (N) with gn2 (N) in stored0 flips at 46.14 fC, and the table gives 46.15 fC"]),
    ("46.14 fC | Both", "46.13 fC | Both",
     ["gn1 (N) with gn2 (N) in stored0 flips at 46.14 fC, and the table gives 46.13 fC"]),
    ("46.14 fC | Both", " | Both",
     ["gn1 (N) with gn2 (N) in stored0 flips at 46.14 fC, and the table gives no least charge"]),
    (FIRST_ROW, FIRST_ROW + "| hzlat_1 | nq1 | N | nq2 | N | stored0 | 30.00 fC | Stale |\n",
     [STALE.format("nq1 (N) with nq2 (N) in stored0", "30.00 fC")]),
    (FIRST_ROW, FIRST_ROW + "| hzlat_1 | nq1 | N | nq2 | N | stored0 | | Stale |\n",
     [UNCHARGED.format("nq1 (N) with nq2 (N) in stored0")]),
    (FIRST_ROW, FIRST_ROW + "| hzlat_1 | nq1 | N, P | nq2 | N, P | any | | Pass-gate side pair |\n",
     [UNCHARGED.format("nq1 (N/P) with nq2 (N/P) in any")]),
    (FIRST_ROW, FIRST_ROW + "| hzlat_1 | nq3 | N, P | nq4 | N, P | stored0 | 27.63 fC | First HZ inverter pair |\n",
     [STALE.format("nq3 (N/P) with nq4 (N/P) in stored0", "27.63 fC")]),
], ids=["missing", "other_state", "other_diffusion", "charge_above", "charge_below", "no_charge", "stale",
        "stale_without_charge", "both_diffusions_without_charge", "both_diffusions"])
def test_table_misses(tmp_path, old, new, messages):
    misses = table_misses(read_study(SMALL / "study.csv", CELL).flips, table(tmp_path, old, new))
    print("\n".join(misses))
    assert misses == messages


@pytest.mark.parametrize("row, message", [
    ("| hzlat_1 | nq1 | NP | nq2 | N | stored0 | 30.00 fC | Stale |", "the diffusion 'NP' is not one of"),
    ("| hzlat_1 | nq1 | N | nq2 | N | stored0 | 30.00 | Stale |", "the least charge reads '30.00', not a charge"),
    ("| hzlat_1 | nq1 | N | nq2 | N | 30.00 fC | Stale |", "a spaced-node row needs a cell, two nodes"),
], ids=["diffusion", "charge", "short"])
def test_garbled_table_row_fails(tmp_path, row, message):
    with pytest.raises(SpecError, match=message) as caught:
        table(tmp_path, FIRST_ROW, FIRST_ROW + row + "\n")
    print(caught.value)


def test_charge_compared_to_two_decimals(tmp_path):
    flips = [SpacedRow(CELL, "gn1", N, "gn2", N, "stored0", 46.1449)]
    rows = [row for row in table(tmp_path) if row.first == "gn1"]
    assert table_misses(flips, rows) == []
    flips = [SpacedRow(CELL, "gn1", N, "gn2", N, "stored0", 46.1451)]
    assert len(table_misses(flips, rows)) == 1


# Pending rows

GATES = SpacedRow(CELL, "GATE1", NONE, "GATE2", NONE, "stored0", 500.0)
FLIPS = [SpacedRow(CELL, "gn1", N, "gn2", N, "stored0", 60.12), SpacedRow(CELL, "nq22", N, "pa1", P, "stored1", 22.0)]
DISTANCES = {FLIPS[0].key(): 0.68, FLIPS[1].key(): 3.1, GATES.key(): None}
LIMIT = 2.0
UNLISTED = SpacedRow(CELL, "nq3", N, "nq4", N, "stored0", 31.5)


def listed():
    return read_pending(SMALL / "pending", CELL)


def test_pending_rows_read():
    rows = listed()
    assert [name for name, _ in rows.values()] == ["upset2:hzlat_1:gn1-N/gn2-N:stored0",
                                                    "upset2:hzlat_1:nq22-N/pa1-P:stored1",
                                                    "upset2:hzlat_1:GATE2-none/GATE1-none:stored0"]
    assert rows[FLIPS[0].key()][1] == "least charge 60.12 fC on the extracted cell, drawn 0.680 um apart"
    assert rows[GATES.key()][1] == "least charge 500.00 fC on the extracted cell, no diffusion in the cell"


def compared(flips, table=(), distances=DISTANCES, left=None):
    result = compare_pending(flips, list(table), listed(), distances, LIMIT, left)
    print("\n".join(result.confirmed + result.unstruck + result.failures))
    return result


def test_listed_flips_pass():
    result = compared(FLIPS + [GATES])
    assert result.failures == [] and result.unstruck == [] and len(result.confirmed) == 3
    assert result.confirmed[2] == ("pending, still open: upset2:hzlat_1:GATE1-none/GATE2-none:stored0  least charge "
                                   "500.00 fC on the extracted cell, no diffusion in the cell")


def test_unlisted_flip_fails():
    result = compared(FLIPS + [GATES, UNLISTED], distances=DISTANCES | {UNLISTED.key(): 1.25})
    assert len(result.confirmed) == 3
    assert result.failures == ["upset2:hzlat_1:nq3-N/nq4-N:stored0 flips and is neither in the specification's table "
                               "nor pending, expected row: upset2:hzlat_1:nq3-N/nq4-N:stored0  least charge 31.50 fC "
                               "on the extracted cell, drawn 1.250 um apart"]


def test_row_that_no_longer_flips_fails():
    result = compared(FLIPS)
    assert len(result.confirmed) == 2
    assert result.failures == ["upset2:hzlat_1:GATE2-none/GATE1-none:stored0 no longer flips, so its pending row "
                               "must go"]


def test_row_now_in_the_table_fails():
    result = compared(FLIPS + [GATES], [SpacedRow(CELL, "gn2", N, "gn1", N, "stored0", 46.14)])
    assert len(result.confirmed) == 2
    assert result.failures == ["upset2:hzlat_1:gn1-N/gn2-N:stored0 is in the specification's table now, so its "
                               "pending row must go"]


@pytest.mark.parametrize("flip, distance, expected", [
    (SpacedRow(CELL, "nq22", N, "pa1", P, "stored1", 22.0), 3.2,
     f"least charge 22.00 fC on the extracted cell, drawn 3.200 um apart, {FAR}"),
    (SpacedRow(CELL, "nq22", N, "pa1", P, "stored1", 21.99), 3.1,
     f"least charge 21.99 fC on the extracted cell, drawn 3.100 um apart, {FAR}"),
    (SpacedRow(CELL, "nq22", N, "pa1", P, "stored1", 22.0), None,
     "least charge 22.00 fC on the extracted cell, no diffusion in the cell"),
    (SpacedRow(CELL, "nq22", N, "pa1", P, "stored1", 22.0), 1.9999,
     "least charge 22.00 fC on the extracted cell, drawn 2.000 um apart"),
], ids=["distance", "charge", "no_diffusion", "now_near"])
def test_changed_reason_fails(flip, distance, expected):
    result = compared([FLIPS[0], flip, GATES], distances=DISTANCES | {flip.key(): distance})
    assert len(result.confirmed) == 2
    assert result.failures == ["upset2:hzlat_1:nq22-N/pa1-P:stored1 is pending as 'least charge 22.00 fC on the "
                               f"extracted cell, drawn 3.100 um apart, {FAR}', expected row: "
                               "upset2:hzlat_1:nq22-N/pa1-P:stored1  " + expected]


@pytest.mark.parametrize("distance, far", [(2.0, True), (1.9999, False), (None, False)],
                         ids=["at", "just_under", "no_diffusion"])
def test_reason_says_where_the_row_comes_from(distance, far):
    reason = upset2.pending_reason(UNLISTED, distance, LIMIT)
    print(reason)
    assert reason.endswith(FAR) == far


@pytest.mark.parametrize("line, message", [
    ("upset2:hzlat_1:gn1-N/gn2:stored0  reason", "an upset2 row reads"),
    ("upset2:hzlat_1:gn1-N/gn2-Q:stored0  reason", "an upset2 row reads"),
    ("upset2:hzlat_1:gn1-N/gn1-N:stored0  reason", "an upset2 row reads"),
    ("upset2:hzlat_1:gn1-N/gn2-N/nq1-N:stored0  reason", "an upset2 row reads"),
    ("upset2:hzlat_1:gn1-N/gn2-N  reason", "an upset2 row reads"),
    ("upset2:hzlat_1:nq4-N/nq3-N:stored0", "an upset2 row reads"),
    ("upset2:hzlat_1:gn2-N/gn1-N:stored0  again", "is listed twice"),
], ids=["no_kind", "other_kind", "same_net", "three_nets", "no_state", "no_reason", "twice"])
def test_garbled_pending_fails(tmp_path, line, message):
    path = tmp_path / "pending"
    path.write_text((SMALL / "pending").read_text() + line + "\n")
    with pytest.raises(UpsetError, match=message) as caught:
        read_pending(path, CELL)
    print(caught.value)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(UpsetError, match="cannot read the pending list"):
        check_pending(CELL, FLIPS, SMALL / "spec_study.md", ROOT / "build" / "gds" / "hzlat_1.gds", SCHEMATIC,
                      tmp_path / "pending")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        check_pending(CELL, FLIPS, SMALL / "spec_study.md", tmp_path / "absent.gds", SCHEMATIC, SMALL / "pending")


def test_specification_without_a_table_fails(tmp_path):
    path = tmp_path / "spec.md"
    path.write_text("# Nothing spaced\n")
    with pytest.raises(SpecError, match="no spaced-node table"):
        check_pending(CELL, FLIPS, path, tmp_path / "absent.gds", SCHEMATIC, SMALL / "pending")


# Committed studies

NET_COUNTS = {"hzlat_1": 22, "hzdff_1": 36}


def committed(cell):
    return ROOT / "doc" / "upset2" / f"{cell}_tt.csv"


@pytest.mark.parametrize("cell", NET_COUNTS)
def test_committed_study_ran_on_the_schematic(cell):
    study = read_study(committed(cell), cell)
    schematic = ROOT / "cells" / f"{cell}.cdl"
    digest = hashlib.sha256(schematic.read_bytes()).hexdigest()
    print(f"{committed(cell).name}: {len(study.rows)} cases, {len(study.flips)} flips, on {study.netlist} "
          f"{study.sha256[:12]}")
    assert study.netlist == f"cells/{cell}.cdl"
    assert study.sha256 == digest, f"cells/{cell}.cdl changed since the study ran, so make upset2 must run again"
    nets, _ = read_cell(schematic, cell, upset.FIXTURES[cell].ports)
    assert len(nets) == NET_COUNTS[cell]
    assert len(study.rows) == math.comb(NET_COUNTS[cell], 2) * len(upset.FIXTURES[cell].states)


@pytest.mark.parametrize("cell", NET_COUNTS)
def test_committed_study_in_the_specification(cell):
    misses = table_misses(read_study(committed(cell), cell).flips, spaced_rows(cell))
    print("\n".join(misses))
    assert misses == []


def listed_lines(cell, path=SPEC):
    """The spaced-node table's rows of a cell as written, after every row of the table is read."""
    return [line for line, row in spaced_table(path) if row.cell == cell]


@pytest.mark.parametrize("cell", NET_COUNTS)
def test_specification_rows_are_the_ones_the_study_writes(cell):
    written = upset2.table_lines(read_study(committed(cell), cell).flips)
    listed = listed_lines(cell)
    print(f"{cell}: {len(listed)} rows in the specification, {len(written)} written by the study")
    assert listed == written


def written_specification(tmp_path, extra):
    """A specification whose table holds the rows that the small study writes, then extra rows."""
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += upset2.table_lines(read_study(SMALL / "study.csv", CELL).flips) + extra
    path = tmp_path / "spec.md"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("extra", [
    ["| hzlat_1 | nq1 | N, P | nq2 | N, P | any | | Pass-gate side pair |"],
    ["| hzlat_1 | nq1 | N | nq2 | N | stored0 | | Stale |"],
    ["| hzlat_1 | GATE2 | none | nq2 | N | stored1 | 1000.00 fC | 1000 fC flips nq1/nq2 |"],
], ids=["both_diffusions", "no_charge", "no_diffusion"])
def test_every_written_row_is_compared(tmp_path, extra):
    written = upset2.table_lines(read_study(SMALL / "study.csv", CELL).flips)
    assert listed_lines(CELL, written_specification(tmp_path, [])) == written
    listed = listed_lines(CELL, written_specification(tmp_path, extra))
    print("\n".join(listed))
    assert listed == written + extra


@pytest.mark.parametrize("row, message", [
    ("| hzlat_1 | nq1 | N,P | nq2 | N | stored0 | 20.00 fC | Stale |", "the diffusion 'N,P' is not one of"),
    ("| hzlat_1 | nq1 | N | nq2 | N | stored0 | 20 | Stale |", "the least charge reads '20', not a charge in fC"),
    ("| hzlat_1 | nq1 | N | nq2 | N | stored0 |", "a spaced-node row needs a cell, two nodes"),
], ids=["diffusion", "charge", "short"])
def test_unreadable_written_row_fails(tmp_path, row, message):
    with pytest.raises(SpecError, match=message) as caught:
        listed_lines(CELL, written_specification(tmp_path, [row]))
    print(caught.value)


def test_table_rows_put_the_least_charge_first():
    rows = [SpacedRow(CELL, "nq3", frozenset("n"), "nq4", frozenset("n"), "stored0", 27.63, "nq1/nq2 nq3/nq4 output"),
            SpacedRow(CELL, "gn1", frozenset("n"), "GATE2", frozenset(), "stored1", 12.5, "nq3/nq4")]
    for order in (rows, rows[::-1]):
        assert upset2.table_lines(order) == [
            "| hzlat_1 | gn1 | N | GATE2 | none | stored1 | 12.50 fC | 1000 fC flips nq3/nq4 |",
            "| hzlat_1 | nq3 | N | nq4 | N | stored0 | 27.63 fC | 1000 fC flips nq1/nq2 and nq3/nq4 and the outputs |",
        ]


# Critical charge of nq3 with nq4 against a sweep

DECK = ROOT / "benches" / "crosscheck" / "hzlat_pair_qcrit_sweep.sp"
SWEPT = {"stored0": Case("stored0", ("nq3", "nq4"), (-1, -1)), "stored1": Case("stored1", ("nq3", "nq4"), (1, 1))}
STEP_FC = 0.05
TOLERANCE = 0.01



def bisect(folder):
    """The study's searches on nq3 with nq4 in both states, on the schematic at tt."""
    setup = upset2.study_setup(CELL, SCHEMATIC, folder, len(SWEPT), upset2.read_corner())
    upset.measure_levels(setup)
    cases = [case for case in pair_cases(setup) if case in SWEPT.values()]
    assert cases == list(SWEPT.values()), "the study pushes nq3 and nq4 otherwise than the sweep"
    searches, _ = search(cases, upset.spice_outcomes(setup), lambda text: print(f"bisection: {text}"), durations=())
    return {state: searches[case] for state, case in SWEPT.items()}


def sweep(folder):
    """The held and the flipped charge of the sweep deck in each state."""
    corner = upset2.read_corner()
    folder = spice.prepare(folder)
    netlist = upset2.simulation_netlist(SCHEMATIC.read_text(), folder / "hzlat_1.spice")
    substitutions = {"@PROCESS@": corner.process, "@TEMP@": f"{corner.temp:g}", "@VDD@": f"{corner.vdd:g}",
                     "@NETLIST@": str(netlist)}
    return run_sweep(DECK, folder, substitutions, SWEPT)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Bisection and sweep, run side by side."""
    require_kit()
    folder = tmp_path_factory.mktemp("hzlat_pair_qcrit")
    return bisect_beside_sweep(lambda: bisect(folder / "bisection"), lambda: sweep(folder / "sweep"), SWEPT)


@pytest.mark.parametrize("state", SWEPT)
def test_pair_bisection_within_one_percent_of_the_sweep(measured, state):
    searches, brackets = measured
    check_bisection_against_sweep(searches[state], *brackets[state], ROUNDS, STEP_FC, TOLERANCE)

