"""Characterisation tasks."""

import shutil

import pytest

from colser.characterise import (CapacitanceTask, Cell, CharacteriseError, DisableTask, EdgeTask, InputEnergyTask,
                                 LeakageTask, main, tasks_for)
from colser.logic import read_logic
from colser.spice import Corner, prepare
from conftest import ROOT, require_kit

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
