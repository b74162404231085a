"""Characterisation tasks."""

import shutil

import pytest

from colser.views.characterise import (EDGE_START, JUDGE_BAND, LATCH_OPTIONS, SEARCH_ROUNDS, SETTLE_RESISTANCE, WRITE_STEP,
                                 CapacitanceTask, Cell, CharacteriseError, ConstraintTask, DisableTask, EdgeTask,
                                 InputEnergyTask, LeakageTask, collect, holds, main, runs_of, tasks_for)
from colser.measure import MeasureError
from colser.logic import read_logic
from colser.spice import Corner, prepare
from conftest import ROOT, flat_netlist, require_kit

NETLIST = """\
* extracted stand-in
.subckt hzinv_1 A1 A2 Y1 Y2 VDD VSS
X0 Y1 A2 np1 VDD sg13_lv_pmos w=0.9u l=0.13u
X1 np1 A1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X2 Y1 A2 nn1 VSS sg13_lv_nmos w=0.55u l=0.13u
X3 nn1 A1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
X4 Y2 A2 np2 VDD sg13_lv_pmos w=0.9u l=0.13u
X5 np2 A1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X6 Y2 A2 nn2 VSS sg13_lv_nmos w=0.55u l=0.13u
X7 nn2 A1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends hzinv_1
"""

TT = Corner("tt", "tt", 1.2, 25)


@pytest.fixture
def cell(tmp_path):
    path = tmp_path / "hzinv_1.spice"
    path.write_text(NETLIST)
    return Cell("hzinv_1", path, read_logic(ROOT / "cells" / "hzinv_1.logic.toml", "hzinv_1"))


def test_task_counts(cell):
    tasks = tasks_for(cell, TT)
    counts = {}
    for task in tasks:
        counts[type(task).__name__] = counts.get(type(task).__name__, 0) + 1
    print(counts)
    assert counts == {"EdgeTask": 28, "DisableTask": 28, "InputEnergyTask": 28, "CapacitanceTask": 8, "LeakageTask": 4}


def test_enabled_output_starts_at_the_other_rail(cell):
    task = next(t for t in tasks_for(cell, TT) if isinstance(t, EdgeTask) and t.pin == "A1" and t.edge == "rise")
    deck, _, _ = task.deck()
    assert task.side == {"A2": 1}
    assert "v(y1_0)=1.2" in deck and "v(y2_6)=1.2" in deck


def test_ports_that_differ_from_the_logic_fail(tmp_path):
    path = tmp_path / "hzinv_1.spice"
    path.write_text(NETLIST.replace("A1 A2 Y1 Y2 VDD VSS", "A1 A2 Y1 VDD VSS"))
    with pytest.raises(CharacteriseError, match="differ"):
        Cell("hzinv_1", path, read_logic(ROOT / "cells" / "hzinv_1.logic.toml", "hzinv_1"))


def test_one_edge_run(cell, tmp_path):
    require_kit()
    task = next(t for t in tasks_for(cell, TT) if isinstance(t, EdgeTask) and t.pin == "A1" and t.edge == "rise"
                and t.slew == 0.1)
    results = task.run(prepare(tmp_path / "worker"), "edge")
    light = [item for item in results if item["load"] == 0.0005 and item["output"] == "Y1"][0]
    heavy = [item for item in results if item["load"] == 0.1 and item["output"] == "Y1"][0]
    print(light, heavy)
    assert 0 < light["delay"] < heavy["delay"]
    assert 0 < light["slew"] < heavy["slew"]


def test_missing_netlist_fails(tmp_path, capsys):
    code = main(["hzinv_1", "--extracted", str(tmp_path), "--build", str(tmp_path / "build"), "--lef", str(ROOT / "lef")])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "build" / "lib").exists()


def test_garbled_netlist_fails(tmp_path, capsys):
    (tmp_path / "hzinv_1.spice").write_text("\x00\x81garbage\n")
    code = main(["hzinv_1", "--extracted", str(tmp_path), "--build", str(tmp_path / "build"), "--lef", str(ROOT / "lef")])
    assert code == 1
    assert capsys.readouterr().err.startswith("characterise:")


# hzlat_1

@pytest.fixture
def latch(tmp_path):
    return Cell("hzlat_1", flat_netlist(tmp_path, "hzlat_1"), read_logic(ROOT / "cells" / "hzlat_1.logic.toml", "hzlat_1"))


def test_hzlat_task_counts(latch):
    tasks = tasks_for(latch, TT)
    counts = {}
    for task in tasks:
        counts[type(task).__name__] = counts.get(type(task).__name__, 0) + 1
    print(counts, sum(runs_of(task) for task in tasks))
    assert counts == {"EdgeTask": 28, "InputEnergyTask": 42, "CapacitanceTask": 7, "LeakageTask": 6, "ConstraintTask": 2}
    assert sum(runs_of(task) for task in tasks) == 28 + 42 + 7 + 6 + 4 + 2 * (1 + SEARCH_ROUNDS)


def test_quiet_edges_are_booked_once(latch):
    quiet = [(t.pins, t.edge, tuple(t.side.items()), t.slew) for t in tasks_for(latch, TT) if isinstance(t, InputEnergyTask)]
    assert len(quiet) == len(set(quiet))


def test_opening_edge_is_written_first(latch):
    task = next(t for t in tasks_for(latch, TT) if isinstance(t, EdgeTask) and t.pins == ("GATE1", "GATE2")
                and t.side == {"D1": 1, "D2": 1} and t.slew == 0.1)
    deck, _, _ = task.deck()
    print(deck)
    assert task.stored == 0 and task.begin == pytest.approx(EDGE_START + 2 * WRITE_STEP)

    # D starts at the stored 0 and rises once the latch has closed; GATE falls, then opens the latch
    assert "Vd1 d1 0 PWL(0 0.0 0.55n 0.0 0.633333n 1.2)" in deck
    assert "Vgate1 gate1 0 PWL(0 1.2 0.05n 1.2 0.133333n 0.0 1.05n 0.0 1.21667n 1.2)" in deck
    assert deck.count(LATCH_OPTIONS) == 1


def test_group_capacitance_measures_each_copy(latch):
    task = next(t for t in tasks_for(latch, TT) if isinstance(t, CapacitanceTask) and t.pins == ("D1", "D2"))
    _, vectors, _ = task.deck()
    assert vectors == ["i(vd1)", "i(vd2)"]


def test_one_latch_edge_run(latch, tmp_path):
    require_kit()
    task = next(t for t in tasks_for(latch, TT) if isinstance(t, EdgeTask) and t.pins == ("GATE1", "GATE2")
                and t.side == {"D1": 1, "D2": 1} and t.slew == 0.1)
    results = task.run(prepare(tmp_path / "worker"), "edge")
    light = [item for item in results if item["load"] == 0.0005 and item["output"] == "Q1"][0]
    heavy = [item for item in results if item["load"] == 0.1 and item["output"] == "Q1"][0]
    print(light, heavy)
    assert 0 < light["delay"] < heavy["delay"]
    assert 0 < light["slew"] < heavy["slew"]
    assert light["energy"] > 0


def test_stored_leakage_run(latch, tmp_path):
    require_kit()
    folder = prepare(tmp_path / "worker")
    found = {}
    for stored in (0, 1):
        task = LeakageTask(latch, TT, {"D1": 0, "D2": 0, "GATE1": 0, "GATE2": 0}, stored)
        found[stored] = task.run(folder, f"leak{stored}")["power"]
        assert task.levels["Q1"] == stored and (folder / f"leak{stored}w.nodes").is_file()
    print(found)
    assert all(0 < power < 5000 for power in found.values())
    assert found[0] != found[1]


def test_leakage_that_loses_its_state_fails(latch):
    task = LeakageTask(latch, TT, {"D1": 0, "D2": 0, "GATE1": 0, "GATE2": 0}, 1)
    data = {"i(vdd)": [-1e-10], "v(q1)": [1.2 * (1 - JUDGE_BAND) + 0.01], "v(q2)": [1.2 * (1 - JUDGE_BAND) - 0.01]}
    with pytest.raises(MeasureError, match="Q2 settles"):
        task.evaluate(data)


def fake_passes(setup_at, hold_at):
    def passes(self, folder, name, trials):
        return [offset >= (setup_at if kind == "setup" else hold_at) for kind, _, offset in trials]
    return passes


def test_bisection_ends_on_the_safe_side(latch, monkeypatch):
    monkeypatch.setattr(ConstraintTask, "passes", fake_passes(0.0731, -0.0502))
    task = ConstraintTask(latch, TT, "rise")
    result = task.run("unused", "search")
    for point, figures in result.items():
        width = 2 * task.reach(point) / 2 ** SEARCH_ROUNDS
        assert 0.0731 <= figures["setup"] < 0.0731 + width
        assert -0.0502 <= figures["hold"] < -0.0502 + width
    print(result[(0.02, 0.02)], 2 * task.reach((1.6, 1.6)) / 2 ** SEARCH_ROUNDS)


@pytest.mark.parametrize("setup_at", [-10.0, 10.0])
def test_undecided_search_fails(latch, monkeypatch, setup_at):
    monkeypatch.setattr(ConstraintTask, "passes", fake_passes(setup_at, 0.0))
    with pytest.raises(CharacteriseError, match="setup search .* undecided"):
        ConstraintTask(latch, TT, "fall").run("unused", "search")


def test_constraint_trials_in_one_session(latch, tmp_path):
    require_kit()
    task = ConstraintTask(latch, TT, "fall")
    point = (0.02, 0.2)
    reach = task.reach(point)
    trials = [("setup", point, -reach), ("setup", point, reach), ("hold", point, -reach), ("hold", point, reach)]
    found = task.passes(prepare(tmp_path / "worker"), "trials", trials)
    print(found)
    assert found == [False, True, False, True]


def test_constraints_reach_both_copies(latch):
    task = ConstraintTask(latch, TT, "rise")
    result = {point: {"setup": 0.1, "hold": -0.05} for point in task.points}
    data = collect(latch, TT, [task], [result])
    assert sorted(data.constraints) == sorted((pin, gate, kind) for pin in ("D1", "D2") for gate in ("GATE1", "GATE2")
                                              for kind in ("setup_falling", "hold_falling"))


def test_missing_lef_fails(tmp_path, capsys):
    flat_netlist(tmp_path, "hzlat_1")
    code = main(["hzlat_1", "--extracted", str(tmp_path), "--build", str(tmp_path / "build"), "--lef", str(tmp_path)])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_levels_are_judged_within_the_band():
    band = JUDGE_BAND * 1.2
    assert holds([1.2 - band + 0.001, 1.2], 1, 1.2)
    assert not holds([1.2 - band - 0.001, 1.2], 1, 1.2)
    assert not holds([1.2, band + 0.001], 0, 1.2)
    assert holds([band - 0.001, 0.0], 0, 1.2)


def test_write_that_leaves_no_nodes_fails(latch, tmp_path, monkeypatch):
    task = LeakageTask(latch, TT, {"D1": 0, "D2": 0, "GATE1": 0, "GATE2": 0}, 1)
    monkeypatch.setattr("colser.views.characterise.run", lambda folder, name, deck: {})
    with pytest.raises(CharacteriseError, match="was not written"):
        task.written(tmp_path, "write")
    (tmp_path / "write.nodes").write_text(".ic v(vdd) = 1.2\n.ic v(q1) = 1.2\n")
    with pytest.raises(CharacteriseError, match="holds no node of the cell"):
        task.written(tmp_path, "write")


# hzdff_1

@pytest.fixture
def flop(tmp_path):
    return Cell("hzdff_1", flat_netlist(tmp_path, "hzdff_1"), read_logic(ROOT / "cells" / "hzdff_1.logic.toml", "hzdff_1"))


def test_hzdff_task_counts(flop):
    tasks = tasks_for(flop, TT)
    counts = {}
    for task in tasks:
        counts[type(task).__name__] = counts.get(type(task).__name__, 0) + 1
    print(counts)

    # Two capturing edges, and quiet D edges in four states, CLK falls in two and CLK rises in two
    assert counts == {"EdgeTask": 14, "InputEnergyTask": 56, "CapacitanceTask": 8, "LeakageTask": 8, "ConstraintTask": 2}


def test_capturing_edge_is_written_first(flop):
    task = next(t for t in tasks_for(flop, TT) if isinstance(t, EdgeTask) and t.side == {"D1": 1, "D2": 1} and t.slew == 0.1)
    deck, _, _ = task.deck()
    print(deck)
    settle = 6 * SETTLE_RESISTANCE * 0.1e-3
    assert task.pins == ("CLK1", "CLK2") and task.stored == 0
    assert task.begin == pytest.approx(EDGE_START + 3 * WRITE_STEP + settle)

    # The clock captures the stored 0 and falls, D rises, and the measured edge takes it once the
    # heaviest load has settled and D has stood at its level for 9 ns
    assert "Vclk1 clk1 0 PWL(0 0.0 0.05n 0.0 0.133333n 1.2 0.55n 1.2 0.633333n 0.0 10.55n 0.0 10.7167n 1.2)" in deck
    assert "Vd2 d2 0 PWL(0 0.0 1.05n 0.0 1.13333n 1.2)" in deck
    assert task.begin - (1.05 + 0.05 / 0.6) > 9.0
    assert {(c.pin, c.output.name) for c in task.changes} == {(p, q) for p in ("CLK1", "CLK2") for q in ("Q1", "Q2")}
    assert [c.output.name for c in task.switched] == ["Q1", "Q2"]


def test_flop_arcs_share_one_run(flop):
    task = next(t for t in tasks_for(flop, TT) if isinstance(t, EdgeTask) and t.side == {"D1": 1, "D2": 1} and t.slew == 0.1)
    result = [{"output": q, "load": load, "delay": 0.3 if q == "Q1" else 0.31, "slew": 0.05, "energy": 0.008}
              for load in (0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1) for q in ("Q1", "Q2")]
    data = collect(flop, TT, [task], [result])
    arcs = {key[:2]: entry for key, entry in data.edges.items()}
    assert sorted(arcs) == [("Q1", "CLK1"), ("Q1", "CLK2"), ("Q2", "CLK1"), ("Q2", "CLK2")]

    # Each arc keeps its output's delay, and the two arcs of an output share its energy
    assert arcs[("Q1", "CLK2")]["tables"][("rise", 0.1, 0.005)][0] == 0.3
    assert arcs[("Q2", "CLK1")]["tables"][("rise", 0.1, 0.005)][0] == 0.31
    assert arcs[("Q1", "CLK1")]["tables"][("rise", 0.1, 0.005)][2] == pytest.approx(0.004)


def test_flop_constraint_timing(flop):
    task = ConstraintTask(flop, TT, "rise")
    settle = 6 * SETTLE_RESISTANCE * 0.1e-3

    # The capturing edge comes as long after the last write as a delay arc's: after the clock's fall
    # in a setup trial and after the data's move to the old level in a hold trial
    assert task.timing_edge == "rising"
    assert task.writes["setup"].begin == pytest.approx(EDGE_START + 2 * WRITE_STEP + settle)
    assert task.writes["hold"].begin == pytest.approx(EDGE_START + 3 * WRITE_STEP + settle)
    point = (0.02, 0.02)
    data_start, clock_start, judged = task.timing("setup", point, 0.2)
    length = 0.02 / 0.6
    assert clock_start + length / 2 - (data_start + length / 2) == pytest.approx(0.2)
    assert data_start >= task.writes["setup"].begin and judged == pytest.approx(clock_start + length + 1.0)

    # The clock's first pulse takes the old level before the measured edge
    alters = task.alters("setup", point, 0.2)
    print(alters)
    assert alters[1].startswith("alter @venable[pwl] = [ 0 0 5e-11 0 ")
    assert alters[1].endswith(f"{clock_start * 1e-9:.9g} 0 {(clock_start + length) * 1e-9:.9g} 1.2 ]")
    assert alters[1].startswith("alter @venable[pwl] = [ 0 0 5e-11 0 1.33333333e-10 1.2 5.5e-10 1.2 6.33333333e-10 0 ")
    assert alters[0] == (f"alter @vdata[pwl] = [ 0 0 {data_start * 1e-9:.9g} 0 "
                         f"{(data_start + length) * 1e-9:.9g} 1.2 ]")

    # A hold trial first writes the new level, so that taking the old one moves the outputs
    alters = task.alters("hold", point, 0.1)
    print(alters)
    assert alters[0].startswith("alter @vdata[pwl] = [ 0 1.2 1.05e-09 1.2 ")
    assert alters[0].endswith(" 1.2 ]") and " 0 " in alters[0]

    # The old level stands for over 9 ns before the capturing edge, and the data edge at the early
    # end of every hold bracket still comes after the move to the old level
    for point in task.points:
        reach = task.reach(point)
        clock_start = task.timing("hold", point, 0.0)[1]
        assert clock_start - (1.05 + 0.05 / 0.6) > 9.0
        assert task.timing("hold", point, -reach)[0] > 1.05 + 0.05 / 0.6 + 5.0


def test_flop_constraint_trials(flop, tmp_path):
    require_kit()
    task = ConstraintTask(flop, TT, "fall")
    point = (0.2, 0.2)
    reach = task.reach(point)
    trials = [("setup", point, -reach), ("setup", point, reach), ("hold", point, -reach), ("hold", point, reach)]
    found = task.passes(prepare(tmp_path / "worker"), "trials", trials)
    print(found)
    assert found == [False, True, False, True]


def test_one_flop_edge_run(flop, tmp_path):
    require_kit()
    task = next(t for t in tasks_for(flop, TT) if isinstance(t, EdgeTask) and t.side == {"D1": 0, "D2": 0} and t.slew == 0.1)
    results = task.run(prepare(tmp_path / "worker"), "edge")
    light = [item for item in results if item["load"] == 0.0005 and item["output"] == "Q2"][0]
    heavy = [item for item in results if item["load"] == 0.1 and item["output"] == "Q2"][0]
    print(light, heavy)
    assert 0.05 < light["delay"] < heavy["delay"] < 2.0
    assert 0 < light["slew"] < heavy["slew"]
