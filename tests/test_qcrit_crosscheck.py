"""sg13g2_dlhq_1 critical charge against a sweep."""

import os
import re

import pytest

from colser import spice
from colser.benches import upset
from colser.benches.bench import kit_stdcells
from colser.benches.upset import KIT_FIXTURES, ROUNDS, UpsetError, named_storage, read_netlist
from colser.netlist import read_subcircuit
from conftest import ROOT, bisect_beside_sweep, check_bisection_against_sweep, require_kit, run_sweep

CELL = "sg13g2_dlhq_1"
FIXTURE = KIT_FIXTURES[CELL]
DECK = ROOT / "benches" / "crosscheck" / "dlhq_qcrit_sweep.sp"
STATES = ("stored1", "stored0")
STEP_FC = 0.02
TOLERANCE = 0.01
VDD = 1.2


def kit_cell(folder, rename=None):
    """A netlist that holds only the kit's sg13g2_dlhq_1, with one node renamed if asked."""
    require_kit()
    stdcells = kit_stdcells(UpsetError)
    found = read_subcircuit(stdcells, CELL)
    lines = stdcells.read_text().splitlines()
    text = "\n".join(lines[found.first - 1:found.last]) + "\n"
    if rename:
        text = re.sub(rf"\b{rename[0]}\b", rename[1], text)
    path = folder / f"{CELL}.spice"
    path.write_text(text)
    return path



# Storage nodes of a kit cell

def test_storage_node_named_by_the_fixture(tmp_path):
    nets = read_netlist(kit_cell(tmp_path), CELL, FIXTURE.ports)
    assert nets[:3] == ["Q", "D", "GATE"]
    assert named_storage(FIXTURE, nets) == [("qint",)]
    print(f"{CELL}: {len(nets)} nets, storage node qint")


def test_missing_storage_node_refused(tmp_path):
    nets = read_netlist(kit_cell(tmp_path, ("qint", "qstore")), CELL, FIXTURE.ports)
    with pytest.raises(UpsetError, match="lacks the storage nodes qint that upset_dlhq names"):
        named_storage(FIXTURE, nets)


# Bisection and sweep

def bisect(netlist, folder):
    """The bench's searches on qint in both stored states, run outside signoff at tt."""
    run = folder / "run"
    run.mkdir(parents=True)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n"
                      f".param vdd={VDD}\n")
    corner = {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "vdd": VDD}

    setup = upset.prepare(CELL, FIXTURE, corner, workers=len(STATES))
    assert setup.pairs == [("qint",)]
    upset.measure_levels(setup)
    cases = [("qint", state) for state in STATES]
    searches, _ = upset.search(cases, upset.spice_outcomes(setup), lambda text: print(f"bisection: {text}"))
    return {state: searches[("qint", state)] for state in STATES}


def sweep(netlist, folder):
    """The held and the flipped charge of the sweep deck in each stored state."""
    substitutions = {"@PROCESS@": "tt", "@TEMP@": "25", "@VDD@": str(VDD), "@NETLIST@": str(netlist)}
    return run_sweep(DECK, spice.prepare(folder), substitutions, STATES)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Bisection and sweep, run side by side on one copy of the kit cell."""
    folder = tmp_path_factory.mktemp("dlhq_qcrit")
    netlist = kit_cell(folder)
    return bisect_beside_sweep(lambda: bisect(netlist, folder / "bisection"), lambda: sweep(netlist, folder / "sweep"),
                               STATES)


@pytest.mark.parametrize("state", STATES)
def test_bisection_within_one_percent_of_the_sweep(measured, state):
    searches, brackets = measured
    check_bisection_against_sweep(searches[state], *brackets[state], ROUNDS, STEP_FC, TOLERANCE)

