"""hzinv_1 Liberty figures against independent decks and hand estimates."""

import re
import subprocess

import pytest

from colser.libread import read, table_value
from colser.spice import environment, prepare
from conftest import ROOT, require_kit

DECKS = ROOT / "benches" / "crosscheck"
NETLIST = ROOT / "build" / "extracted" / "hzinv_1.spice"
LIBERTY = ROOT / "build" / "lib" / "colser_tt.lib"
VDD = 1.2


@pytest.fixture(scope="module")
def cell():
    for path in (NETLIST, LIBERTY):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    return read(LIBERTY).child("cell", "hzinv_1")


def simulate(name, tmp_path):
    require_kit()
    folder = prepare(tmp_path / name)
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in (("@PROCESS@", "tt"), ("@TEMP@", "25"), ("@VDD@", str(VDD)), ("@NETLIST@", str(NETLIST))):
        text = text.replace(key, value)
    (folder / "deck.cir").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment(), capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", output, re.I):
        pytest.fail(f"{name}: ngspice failed\n{output[-2000:]}")
    figures = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.M)}
    print(f"{name}: {figures}")
    return figures


def arc(cell, output, pin, kind, when):
    for timing in cell.child("pin", output).children("timing"):
        found = timing.attributes
        if (found["related_pin"], found["timing_type"], found.get("when")) == (pin, kind, when):
            return {group.kind: group for group in timing.groups}
    pytest.fail(f"no {kind} arc {pin} to {output} when {when}")


def power(group, kind, when, related=None):
    for entry in group.children("internal_power"):
        if entry.attributes.get("when") == when and entry.attributes.get("related_pin") == related:
            return {table.kind: table for table in entry.groups}[kind]
    pytest.fail(f"no {kind} when {when} in {group.name}")


def test_enable_delay_from_a_meas_deck(cell, tmp_path):
    figures = simulate("enable_delay", tmp_path)
    tables = arc(cell, "Y1", "A1", "three_state_enable", "A2")
    assert table_value(tables["cell_fall"], 0.2, 0.02) * 1e-9 == pytest.approx(figures["delay"], rel=0.02)
    assert table_value(tables["fall_transition"], 0.2, 0.02) * 1e-9 == pytest.approx(figures["slew"], rel=0.02)


def test_disable_delay_from_a_meas_deck(cell, tmp_path):
    # signoff leaves three-state disable arcs out, so this deck is their only second simulation
    figures = simulate("disable", tmp_path)
    tables = arc(cell, "Y1", "A1", "three_state_disable", "!A2")
    assert table_value(tables["cell_fall"], 0.2) * 1e-9 == pytest.approx(figures["delay"], rel=0.03)
    assert table_value(tables["fall_transition"], 0.2) * 1e-9 == pytest.approx(figures["slew"], rel=0.03)


def test_output_capacitance_small_signal(cell, tmp_path):
    figures = simulate("output_capacitance", tmp_path)
    liberty = float(cell.child("pin", "Y1").attributes["capacitance"]) * 1e-12
    assert liberty == pytest.approx(figures["capacitance"], rel=0.10)


def test_output_capacitance_above_its_wiring(cell):
    # The extracted wire capacitors at Y1 are a hand lower bound; the drain junctions come on top
    wiring = 0.0
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and "Y1" in words[1:3]:
            wiring += float(words[3])
    liberty = float(cell.child("pin", "Y1").attributes["capacitance"]) * 1e-12
    print(f"wiring {wiring * 1e15:.3f} fF, Liberty {liberty * 1e15:.3f} fF")
    assert 0 < wiring < liberty < 6 * wiring


def test_floating_state_leakage(cell, tmp_path):
    figures = simulate("leakage", tmp_path)
    for entry in cell.children("leakage_power"):
        if entry.attributes["when"] == "A1&!A2":
            assert float(entry.attributes["value"]) * 1e-12 == pytest.approx(figures["power"], rel=0.02)
            return
    pytest.fail("no leakage state A1&!A2")


def test_enable_energy_from_a_second_deck(cell, tmp_path):
    figures = simulate("enable_energy", tmp_path)
    total = sum(table_value(power(cell.child("pin", output), "rise_power", "!A2", "A1"), 0.2, 0.02)
                for output in ("Y1", "Y2")) * 1e-12
    assert total == pytest.approx(figures["internal"], rel=0.05)


def test_enable_energy_by_hand(cell):
    # Each rising output charges its own capacitance and the stack node above it
    own = float(cell.child("pin", "Y1").attributes["capacitance"]) * 1e-12
    estimate = own * VDD * VDD
    table = table_value(power(cell.child("pin", "Y1"), "rise_power", "!A2", "A1"), 0.2, 0.02) * 1e-12
    print(f"table {table * 1e15:.3f} fJ, hand {estimate * 1e15:.3f} fJ")
    assert 0.8 < table / estimate < 1.4


def test_input_energy_from_a_second_deck(cell, tmp_path):
    figures = simulate("input_energy", tmp_path)
    table = table_value(power(cell.child("pin", "A1"), "rise_power", "!A2"), 0.2) * 1e-12
    assert table == pytest.approx(figures["energy"], rel=0.05)
